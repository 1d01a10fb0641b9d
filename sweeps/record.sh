#!/usr/bin/env bash
# usage: sweeps/record.sh RECORD TITLE COMMAND...
set -uo pipefail
record=$1
title=$2
shift 2

mkdir -p "$(dirname "$record")" build
log=build/$(basename "$record" .md).log
"$@" > "$log" 2>&1
status=$?

# The run folder is the command's --out, and its table is signoff's own summary.
out=""
previous=""
for word in "$@"; do
    [ "$previous" = "--out" ] && out=$word
    previous=$word
done

{
    echo "# $title"
    echo
    echo "Written by sweeps/record.sh, which ran \`$*\` (exit status $status)."
    echo
    if [ -n "$out" ] && [ -f "$out/spec/table.md" ] && [ "$(grep -c '^|' "$out/spec/table.md")" -gt 2 ]; then
        cat "$out/spec/table.md"
    elif [ -n "$out" ] && [ -f "$out/spec/table.md" ]; then
        echo "No row of the configuration judges these figures. Each run's figures are in the log below."
    else
        echo "No table was written."
    fi
    echo
    echo '```'
    cat "$log"
    echo '```'
} > "$record"

tail -n 20 "$log"
exit $status
