* truth-table row {index}: {assign}
{alters}
op
set tt_{index} = "$&v({out})"
echo "ICMIL_DC index={index} {assign} {out}=$&v({out})"
destroy all
