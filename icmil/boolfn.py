"""Liberty function strings from a truth table (two-level minimal cover, Quine-McCluskey)."""
from itertools import combinations


def _combine(a, b):
    diff = [i for i, (x, y) in enumerate(zip(a, b)) if x != y]
    if len(diff) == 1 and "-" not in (a[diff[0]], b[diff[0]]):
        i = diff[0]
        return a[:i] + "-" + a[i + 1:]
    return None


def prime_implicants(n, minterms):
    terms = {format(m, f"0{n}b") for m in minterms}
    primes = set()
    while terms:
        used, nxt = set(), set()
        for a, b in combinations(sorted(terms), 2):
            c = _combine(a, b)
            if c:
                nxt.add(c)
                used.update((a, b))
        primes |= terms - used
        terms = nxt
    return primes


def _covers(imp, m, n):
    bits = format(m, f"0{n}b")
    return all(i == "-" or i == b for i, b in zip(imp, bits))


def minimal_cover(n, minterms):
    primes = sorted(prime_implicants(n, minterms), key=lambda p: (-p.count("-"), p))
    left, cover = set(minterms), []
    # essential primes first, then greedy by coverage (exact for the small cells built so far)
    for m in sorted(minterms):
        hits = [p for p in primes if _covers(p, m, n)]
        if len(hits) == 1 and hits[0] not in cover:
            cover.append(hits[0])
    for p in cover:
        left -= {m for m in minterms if _covers(p, m, n)}
    while left:
        best = max(primes, key=lambda p: (sum(_covers(p, m, n) for m in left), p.count("-")))
        cover.append(best)
        left -= {m for m in minterms if _covers(best, m, n)}
    return cover


def function_string(inputs, table):
    """inputs: pin names, MSB first; table: {row index: 0/1}. Returns a Liberty function."""
    n = len(inputs)
    ones = [i for i, v in table.items() if v]
    if len(table) != 2 ** n:
        raise ValueError("truth table is incomplete")
    if not ones:
        return "0"
    if len(ones) == 2 ** n:
        return "1"
    terms = []
    order = {"1": 0, "0": 1, "-": 2}
    for imp in sorted(minimal_cover(n, ones), key=lambda c: [order[x] for x in c]):
        lits = [(name if b == "1" else "!" + name) for name, b in zip(inputs, imp) if b != "-"]
        terms.append(lits)
    if len(terms) == 1 and len(terms[0]) == 1:
        return terms[0][0]
    return " | ".join("(" + " & ".join(t) + ")" for t in terms)


def evaluate(func, values):
    """Evaluate a function string written by function_string for {pin: 0/1}."""
    expr = func.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(bool(eval(expr, {"__builtins__": {}}, dict(values))))
