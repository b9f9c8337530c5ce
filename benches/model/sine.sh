#!/usr/bin/env bash
# ============================================================================
# sine.sh  Model ramp error, sine record and pull width
# ============================================================================
set -euo pipefail

root=$PWD
folder=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}

# ---------------------------------------------------------------- record
# 0.95 of full scale about mid-scale, a prime number of cycles in the record
samples=8192
cycles=127
offset=0.512
amplitude=0.4864
seed=1

# The rows that set fclk reach the model through SIGNOFF_FCLK, and every
# other row runs at the converter's 16 MHz, as the decks do.
fclk=${SIGNOFF_FCLK:-16e6}

# ---------------------------------------------------------------- parameters at this corner
python3 -m embranger.params "$folder/params"
params=$folder/params/model.params
test -s "$params" || { echo "error: no $params" >&2; exit 1; }

# ---------------------------------------------------------------- ramp
# The agreement ramp on the model, noise off, with the same parameters
python3 -m embranger.agreement model --params "$params"

# ---------------------------------------------------------------- model
image=$folder/sine.vvp
words=$folder/sine_words.txt
log=$folder/sine_model.log
rm -f "$words"

iverilog -g2012 -o "$image" \
  "$root/rtl/sar_ctrl.sv" "$root/model/embranger_model.sv" "$root/model/embranger_run.sv"

vvp -n "$image" +params="$params" +noise=1 +seed=$seed +fclk="$fclk" \
  +sine_offset=$offset +sine_amplitude=$amplitude +sine_cycles=$cycles +samples=$samples \
  +words="$words" > "$log" 2>&1 || { cat "$log" >&2; echo "error: the model run failed" >&2; exit 1; }

# ---------------------------------------------------------------- fit
echo "fclk = $fclk"
python3 -m embranger.sinefit "$words" --cycles $cycles --samples $samples
