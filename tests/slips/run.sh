#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "$0")/../.."
project=$(pwd)
python="$project/.venv/bin/python"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# COPY OF THE PROJECT
# The model tests read the top level and the benches, and the floorplan test the drawn banks, so
# those are copied beside the code and tests. A missing build/layout fails the copy.
copy() {
    rm -rf "$work/copy"
    mkdir "$work/copy"
    for folder in islaps tests circuits benches; do
        cp -r "$project/$folder" "$work/copy/" || return 1
    done
    mkdir "$work/copy/build" && cp -r "$project/build/layout" "$work/copy/build/" || return 1
    find "$work/copy" -name __pycache__ -prune -exec rm -rf {} +
}

run_tests() {
    (cd "$work/copy" && PYTHONDONTWRITEBYTECODE=1 "$python" -m pytest -q -rf -p no:cacheprovider tests) > "$work/pytest.log" 2>&1
}

# UNCHANGED COPY
# A test that already fails would count every slip as caught, so the copy must pass first.
copy || { echo "error: could not copy the project" >&2; exit 1; }
run_tests
status=$?
if [ "$status" -ne 0 ]; then
    tail -20 "$work/pytest.log"
    echo "error: the tests fail on the unchanged copy (pytest exit $status)" >&2
    exit 1
fi

# EACH SLIP
slips=("$project"/tests/slips/*.patch)
if [ ! -e "${slips[0]}" ]; then
    echo "error: no slip patches in tests/slips" >&2
    exit 1
fi
missed=0
for slip in "${slips[@]}"; do
    name=$(basename "$slip" .patch)
    copy || { echo "error: could not copy the project" >&2; exit 1; }
    if ! (cd "$work/copy" && patch -p1 --batch --forward --no-backup-if-mismatch --quiet < "$slip"); then
        echo "$name: patch does not apply"
        missed=1
        continue
    fi
    run_tests
    status=$?

    # pytest exits 1 when tests ran and some failed; any other code is a crash or no run at all.
    if [ "$status" -eq 1 ]; then
        echo "$name: caught by"
        sed -n 's/^FAILED \([^ ]*\).*/    \1/p' "$work/pytest.log"
    elif [ "$status" -eq 0 ]; then
        echo "$name: NOT CAUGHT, every test passes"
        missed=1
    else
        tail -20 "$work/pytest.log"
        echo "$name: pytest exit $status, the tests did not run to the end"
        missed=1
    fi
done

if [ "$missed" -ne 0 ]; then
    echo "error: a slip was not caught or did not apply" >&2
    exit 1
fi
echo "every slip caught (${#slips[@]})"
