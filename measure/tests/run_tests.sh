#!/bin/sh
# Measurement test runner

# take the folders, then the test executables
bin_dir=$1
case_dir=$2
work_dir=$3
shift 3
mkdir -p "$work_dir"

passed=0
failed=0
for test in "$@"; do
    name=$(basename "$test")
    log="$work_dir/$name.log"

    # run, showing each case as it finishes
    echo "running $name"
    { "$test" --bin "$bin_dir" --cases "$case_dir" --work "$work_dir/$name"; echo $? > "$log.status"; } | tee "$log"
    status=$(cat "$log.status")

    # count cases; a crash without a failed case still counts as one failure
    ok=$(grep -c '^ok ' "$log")
    bad=$(grep -c '^FAIL ' "$log")
    if [ "$status" -ne 0 ] && [ "$bad" -eq 0 ]; then
        echo "FAIL $name exited with status $status"
        bad=1
    fi
    passed=$((passed + ok))
    failed=$((failed + bad))
done

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
