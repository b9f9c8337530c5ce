#!/usr/bin/env bash
# ============================================================================
# model.sh  Logic bench and reset test around the model
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/../.."

folder=${SIGNOFF_DIR:-build/logic}
mkdir -p "$folder"

# ---------------------------------------------------------------- compile
iverilog -g2012 -o "$folder/embranger_tb.vvp" \
  rtl/sar_ctrl.sv model/embranger_model.sv tests/logic/embranger_tb.sv
iverilog -g2012 -o "$folder/reset_tb.vvp" \
  rtl/sar_ctrl.sv model/embranger_model.sv tests/logic/reset_tb.sv

# ---------------------------------------------------------------- parameter sets
# A case file holds only the lines that differ from the nominal set.
merge() {
  awk 'NR == FNR { if (NF && $1 !~ /^#/) { value[$1] = $2 } next }
       ($1 in value) { print $1, value[$1]; used[$1] = 1; next }
       { print }
       END { for (name in value) if (!(name in used)) {
               print "error: " name " is not a model parameter" > "/dev/stderr"; exit 1 } }' \
    "$1" model/ideal.params > "$2"
}

cp model/ideal.params "$folder/ideal.params"
names=(ideal)
for case_file in tests/cases/taps_*.params; do
  names+=("$(basename "$case_file" .params)")
  merge "$case_file" "$folder/${names[-1]}.params"
done

# ---------------------------------------------------------------- words
total=0
for name in "${names[@]}"; do
  params="$folder/$name.params"
  log="$folder/embranger_tb_$name.log"
  vvp -n "$folder/embranger_tb.vvp" +params="$params" > "$log"
  grep "^FAIL" "$log" | head -20 || true
  count=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log")
  words=$(sed -n 's/^words = \([0-9][0-9]*\)$/\1/p' "$log")
  if [[ -z $count || -z $words ]]; then
    echo "error: $log has no word count or failure count" >&2
    exit 1
  fi
  echo "$name: $words words, $count failed"
  total=$((total + count))
done
echo "failures = $total"

# ---------------------------------------------------------------- reset
log="$folder/reset_tb.log"
vvp -n "$folder/reset_tb.vvp" +params=model/ideal.params > "$log"
grep "^UNKNOWN" "$log" | head -20 || true
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$log")
samples=$(sed -n 's/^samples = \([0-9][0-9]*\)$/\1/p' "$log")
resets=$(sed -n 's/^resets = \([0-9][0-9]*\)$/\1/p' "$log")
drops=$(sed -n 's/^enable_drops = \([0-9][0-9]*\)$/\1/p' "$log")
if [[ -z $unknown || -z $samples || -z $resets || -z $drops ]]; then
  echo "error: $log has no count of unknown outputs" >&2
  exit 1
fi
echo "reset: $samples samples of every output bit, $resets resets and $drops enable drops"
echo "unknown_outputs = $unknown"
