* truth-table row {index}: {assign}
{alters}
op
{sets}
echo "ICMIL_DC index={index} {assign}{echo_outs}"
destroy all
