"""Text edits of a Liberty copy for gate tests: delete one timing group, and rewrite every
slew-by-load table as load-by-slew (template variables swapped, indices swapped, values
transposed), so that a gate reading index_1 as the slew would read the wrong axis."""
import re


def group_end(text, start):
    """Index just past the brace that closes the group whose '{' is the first after start."""
    depth = 0
    for j in range(text.index("{", start), len(text)):
        if text[j] == "{":
            depth += 1
        elif text[j] == "}":
            depth -= 1
            if depth == 0:
                return j + 1
    raise ValueError("unbalanced braces")


def cell_span(text, cell):
    m = re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)", text, re.M)
    if not m:
        raise ValueError(f"cell {cell} not in the text")
    return m.start(), group_end(text, m.start())


def delete_timing(text, cell, out_pin, related_pin):
    """The text without the timing group (pin out_pin, related_pin) of that cell."""
    c0, c1 = cell_span(text, cell)
    pm = re.compile(rf"^\s*pin\s*\(\s*\"?{re.escape(out_pin)}\"?\s*\)", re.M).search(text, c0, c1)
    if not pm:
        raise ValueError(f"pin {out_pin} not in cell {cell}")
    p1 = group_end(text, pm.start())
    for tm in re.compile(r"^[ \t]*timing\s*\(\s*\)", re.M).finditer(text, pm.start(), p1):
        t1 = group_end(text, tm.start())
        if re.search(rf"related_pin\s*:\s*\"{re.escape(related_pin)}\"\s*;", text[tm.start():t1]):
            end = t1 + 1 if text[t1:t1 + 1] == "\n" else t1
            return text[:tm.start()] + text[end:]
    raise ValueError(f"{cell}: no timing group {related_pin}->{out_pin}")


def _numbers(s):
    return [x.strip() for x in s.split(",") if x.strip()]


_IDX = r'(index_{k}\s*\(\s*")([^"]*)("\s*\))'


def _swap_index_values(body):
    """index_1 gets index_2's numbers and index_2 index_1's (keys stay in their places)."""
    i1 = re.search(_IDX.format(k=1), body)
    i2 = re.search(_IDX.format(k=2), body)
    if not (i1 and i2):
        return body
    a, b = i1.group(2), i2.group(2)
    spans = sorted([(i1.span(2), b), (i2.span(2), a)], reverse=True)
    for (s0, s1), v in spans:
        body = body[:s0] + v + body[s1:]
    return body


def transpose_axes(text):
    """Every lu_table_template with variable_1 input_net_transition and variable_2
    total_output_net_capacitance becomes load-first, and every table of it is rewritten to
    match: index_1 <-> index_2, values transposed. Returns (new text, number of tables)."""
    names = []

    def tmpl(m):
        body = m.group(2)
        if not (re.search(r"variable_1\s*:\s*input_net_transition\s*;", body)
                and re.search(r"variable_2\s*:\s*total_output_net_capacitance\s*;", body)):
            return m.group(0)
        names.append(m.group(1))
        body = re.sub(r"(variable_1\s*:\s*)input_net_transition", r"\1@LOAD", body)
        body = re.sub(r"(variable_2\s*:\s*)total_output_net_capacitance", r"\1input_net_transition", body)
        body = body.replace("@LOAD", "total_output_net_capacitance")
        return f"lu_table_template ({m.group(1)}) {{{_swap_index_values(body)}}}"

    text = re.sub(r"lu_table_template\s*\(\s*\"?([^\s\")]+)\"?\s*\)\s*\{([^{}]*)\}", tmpl, text)
    if not names:
        return text, 0
    pat = re.compile(r"\b(cell_rise|cell_fall|rise_transition|fall_transition)\s*\(\s*\"?("
                     + "|".join(map(re.escape, names)) + r")\"?\s*\)\s*\{")
    n, out, pos = 0, [], 0
    while True:
        m = pat.search(text, pos)
        if not m:
            break
        end = group_end(text, m.start())
        body = text[m.end():end - 1]
        vm = re.search(r"values\s*\((.*?)\)\s*;", body, re.S)
        rows = [_numbers(r) for r in re.findall(r'"([^"]*)"', vm.group(1))]
        cols = [list(c) for c in zip(*rows)]
        ind = body[body.rfind("\n", 0, vm.start()) + 1:vm.start()]
        ind = ind if not ind.strip() else ""
        new_vals = "values ( \\\n" + ", \\\n".join(f'{ind}  "{", ".join(c)}"' for c in cols) + \
            f" \\\n{ind});"
        body = _swap_index_values(body[:vm.start()] + new_vals + body[vm.end():])
        out.append(text[pos:m.end()] + body + "}")
        pos = end
        n += 1
    out.append(text[pos:])
    return "".join(out), n
