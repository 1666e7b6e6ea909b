# Stands in for the CP-SAT wrapper: names the model and exits 3, as a crashed wrapper would.
echo "solve.py: cannot solve $2" >&2
exit 3
