#!/usr/bin/env bash
# Short tests of the bench measurement scripts in benches/measure
set -u
cd "$(dirname "$0")/.."

command -v ngspice >/dev/null || { echo "measure tests: ngspice not found"; exit 1; }

passed=0
failed=0
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

for deck in tests/cases/measure_*.sp; do
  name=$(basename "$deck" .sp)
  log="$work/$name.log"
  timeout 120 ngspice -b "$deck" >"$log" 2>&1
  status=$?
  ok=1
  if grep -q '^\* expect error' "$deck"; then
    # expect a refusal: an error line and no figure
    if ! grep -q '^Error' "$log"; then ok=0; echo "  $name: no error for a missing or garbled input"; fi
  else
    [ $status -eq 0 ] || { ok=0; echo "  $name: ngspice exit $status"; }
    grep -q '^Error' "$log" && { ok=0; echo "  $name: $(grep -m1 '^Error' "$log")"; }
    expects=$(grep -c '^\* expect ' "$deck")
    [ "$expects" -gt 0 ] || { ok=0; echo "  $name: the case states no expected value"; }
    while read -r _ _ figure want tol; do
      got=$(sed -n "s/^$figure = \(.*\)$/\1/p" "$log" | tail -n 1)
      if [ -z "$got" ]; then ok=0; echo "  $name: $figure not printed"; continue; fi
      # a figure that a bench lists in may_fail prints as failed where its measure found nothing
      if [ "$want" = failed ]; then [ "$got" = failed ] || { ok=0; echo "  $name: $figure = $got, expected failed"; }; continue; fi
      if ! awk -v g="$got" -v w="$want" -v t="$tol" 'BEGIN { d = g - w; if (d < 0) d = -d; exit !(g == g + 0 && d <= t) }'; then
        ok=0; echo "  $name: $figure = $got, expected $want +- $tol"
      fi
    done < <(grep '^\* expect ' "$deck")
  fi
  if [ $ok -eq 1 ]; then passed=$((passed + 1)); echo "ok   $name"; else failed=$((failed + 1)); echo "FAIL $name"; fi
done

echo "measure: $passed passed, $failed failed"
[ $failed -eq 0 ]
