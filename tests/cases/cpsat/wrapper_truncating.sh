# Stands in for the solver's interpreter: cuts the model file in half, then runs the real wrapper on it.
# Called as: sh wrapper_truncating.sh --model MODEL --answer ANSWER --seed N --limit L
root=$(cd "$(dirname "$0")/../../.." && pwd)
size=$(wc -c < "$2")
truncate -s $((size / 2)) "$2"
exec "$root/build/venv/bin/python" "$root/cellgen/cpsat/solve.py" "$@"
