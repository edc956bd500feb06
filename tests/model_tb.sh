#!/usr/bin/env bash
# Tests of the model's bench: planted bugs in a copy of the model that it must catch.
# Each tests/cases/model_tb_*.patch names the group that must catch it ("Caught by
# group: NAME"); caught means that group fails more checks than on the unpatched
# copy. Each tests/cases/model_tb_params_*.sed garbles a copy of the parameter file;
# caught means `make model-tb` fails and prints no figures.
set -u
cd "$(dirname "$0")/.."

for tool in iverilog vvp patch make; do
  command -v "$tool" >/dev/null || { echo "model_tb tests: $tool not found"; exit 1; }
done

scratch=build/model_tb_tests
rm -rf "$scratch"
mkdir -p "$scratch"

# copy the model and its parameter files into $scratch/NAME/model
copy_model() {
  mkdir -p "$scratch/$1/model"
  cp model/bunting_vref.sv "$scratch/$1/model/"
  cp -r model/params "$scratch/$1/model/"
}

# run the bench on $scratch/NAME/model; the output goes to $scratch/NAME/run.log
run_bench() {
  make -s model-tb MODEL_DIR="$scratch/$1/model" MODEL_TB_OUT="$scratch/$1/build" >"$scratch/$1/run.log" 2>&1
}

# failed checks of group $2 in $1's log, empty if the group never finished
group_failures() {
  sed -n "s/^group $2: [0-9]* checks, \([0-9]*\) failed$/\1/p" "$scratch/$1/run.log" | tail -n 1
}

caught=0
missed=0
missed_names=""

copy_model baseline
if ! run_bench baseline || ! grep -q '^checks = ' "$scratch/baseline/run.log"; then
  echo "model_tb tests: the bench does not run on the unpatched model"
  tail -n 20 "$scratch/baseline/run.log"
  exit 1
fi
echo "baseline: $(grep '^group ' "$scratch/baseline/run.log" | sed 's/^group //' | paste -sd ';' - | sed 's/;/; /g')"

for case in tests/cases/model_tb_*.patch; do
  name=$(basename "$case" .patch)
  group=$(sed -n 's/^Caught by group: *\([a-z]*\) *$/\1/p' "$case" | head -n 1)
  if [ -z "$group" ]; then
    missed=$((missed + 1)); missed_names="$missed_names $name"; echo "MISSED $name: the patch names no group"; continue
  fi
  copy_model "$name"
  if ! patch -s -p1 -d "$scratch/$name" <"$case" >"$scratch/$name/patch.log" 2>&1; then
    missed=$((missed + 1)); missed_names="$missed_names $name"; echo "MISSED $name: the patch does not apply ($(head -n 1 "$scratch/$name/patch.log"))"; continue
  fi
  run_bench "$name"
  status=$?
  base=$(group_failures baseline "$group")
  got=$(group_failures "$name" "$group")
  if [ $status -ne 0 ] || ! grep -q '^checks = ' "$scratch/$name/run.log"; then
    missed=$((missed + 1)); missed_names="$missed_names $name"; echo "MISSED $name: the bench stopped instead of failing checks (make exit $status)"
  elif [ -z "$got" ]; then
    missed=$((missed + 1)); missed_names="$missed_names $name"; echo "MISSED $name: no group $group in the run"
  elif [ "$got" -gt "$base" ]; then
    caught=$((caught + 1)); echo "caught $name: group $group failed $got checks (unpatched $base)"
    grep "^FAIL $group " "$scratch/$name/run.log" | head -n 3 | sed 's/^/    /'
  else
    missed=$((missed + 1)); missed_names="$missed_names $name"; echo "MISSED $name: group $group failed $got checks (unpatched $base)"
  fi
done

for case in tests/cases/model_tb_params_*.sed; do
  name=$(basename "$case" .sed)
  copy_model "$name"
  sed -E -f "$case" model/params/bunting_vref_tt.svh >"$scratch/$name/model/params/bunting_vref_tt.svh"
  if cmp -s model/params/bunting_vref_tt.svh "$scratch/$name/model/params/bunting_vref_tt.svh"; then
    missed=$((missed + 1)); missed_names="$missed_names $name"; echo "MISSED $name: the edit leaves the parameter file as it was"; continue
  fi
  run_bench "$name"
  status=$?
  if [ $status -ne 0 ] && ! grep -q '^checks = ' "$scratch/$name/run.log"; then
    caught=$((caught + 1)); echo "caught $name: make exit $status, no figures"
    grep -m 2 'error\|FATAL\|does not set' "$scratch/$name/run.log" | sed 's/^/    /'
  else
    missed=$((missed + 1)); missed_names="$missed_names $name"; echo "MISSED $name: the bench ran on it (make exit $status)"
  fi
done

# a planted case that the bench misses stays in; once listed in
# tests/cases/model_tb.misses (its name, a space, why) it is printed and does not
# fail the run; an unlisted miss does
unlisted=0
for name in $missed_names; do
  if grep -q "^$name " tests/cases/model_tb.misses; then
    echo "listed miss: $(grep "^$name " tests/cases/model_tb.misses)"
  else
    unlisted=$((unlisted + 1)); echo "unlisted miss: $name"
  fi
done
echo "model_tb tests: $caught caught, $missed missed ($unlisted not listed)"
[ $unlisted -eq 0 ]
