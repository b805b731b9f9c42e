#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# trim_logic.sh  trim_ctrl bench on the loop model and reset test
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
: "${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}"
run=$SIGNOFF_DIR/trim_logic
rm -rf "$run"
mkdir -p "$run"

icarus=$(iverilog -V 2>&1 || true)
if ! grep -Eq '^Icarus Verilog version (1[3-9]|[2-9][0-9])\.' <<< "$icarus"; then
  echo "trim_logic: Icarus Verilog 13 or later must come first on PATH" >&2
  exit 1
fi

# ---------------------------------------------------------------- nominal parameters
# Design values, so the bench needs no corner run. cref0 is 1 pF less 16
# trim branches, so a part with cin_scale 1 has a gain of exactly 1 at code 16.
cat > "$run/parameters.txt" <<'PARAMETERS'
# nominal model parameters, written by logic/trim_logic.sh
period_ns            = 81.3802083
settle_window_ns     = 37
vref_v               = 1.0
ota1_gain_db         = 72
ota1_unity_mhz       = 200
ota1_slew_v_per_us   = 150
ota1_swing_v         = 3
ota2_gain_db         = 72
ota2_unity_mhz       = 200
ota2_slew_v_per_us   = 150
ota2_swing_v         = 3
comparator_offset_mv = 0
cin_pf               = 1.0
cref0_pf             = 0.969488
trim_branch_ff       = 1.907
trim_group0_ff       = 1.907
trim_group1_ff       = 3.814
trim_group2_ff       = 7.628
trim_group3_ff       = 15.256
trim_group4_ff       = 30.512
cint1_pf             = 5.667
csum1_pf             = 0.2
cs2_pf               = 0.25
cref2_pf             = 0.1077
cint2_pf             = 0.3396
csum2_pf             = 0.2
noise_white_uv       = 160
noise_flicker_nv     = 0
noise_in_band_uv     = 10
PARAMETERS

# ---------------------------------------------------------------- simulations
# run_bench NAME FIGURE SOURCES... [-- PLUSARGS...]
# A bench exits non-zero when its figure is not 0, so a non-zero exit is a
# crash only when the figure is missing or 0.
run_bench() {
  local name=$1 figure=$2 sources=() plusargs=() status=0 value
  shift 2
  while [ $# -gt 0 ] && [ "$1" != "--" ]; do sources+=("$root/$1"); shift; done
  [ $# -gt 0 ] && shift
  plusargs=("$@")

  iverilog -g2012 -o "$run/$name.vvp" "${sources[@]}" > "$run/$name.compile.log" 2>&1 || {
    cat "$run/$name.compile.log" >&2
    echo "trim_logic: $name does not compile" >&2
    return 1
  }
  (cd "$run" && vvp -n "$name.vvp" "${plusargs[@]}") > "$run/$name.log" 2>&1 || status=$?
  grep -Ev "^[a-z_]+ = " "$run/$name.log" || true

  value=$(sed -nE "s/^$figure = ([0-9]+)\$/\\1/p" "$run/$name.log" | tail -n 1)
  if [ -z "$value" ]; then
    echo "trim_logic: $name printed no $figure (exit $status)" >&2
    return 1
  fi
  if [ "$status" -ne 0 ] && [ "$value" -eq 0 ]; then
    echo "trim_logic: $name failed with exit $status" >&2
    return 1
  fi
  printf -v "$figure" "%s" "$value"
}

run_bench trim_ctrl_tb failures \
  model/modulator_model.sv logic/trim_ctrl.sv logic/trim_ctrl_tb.sv \
  -- +params="$run/parameters.txt" +seed=1
run_bench trim_ctrl_reset_tb unknown_outputs \
  logic/trim_ctrl.sv logic/trim_ctrl_reset_tb.sv

echo "failures = $failures"
echo "unknown_outputs = $unknown_outputs"
