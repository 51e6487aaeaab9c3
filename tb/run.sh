#!/usr/bin/env bash
# usage: tb/run.sh selftest | selftest_reset
set -euo pipefail
cd "$(dirname "$0")/.."
bench=${1:-}
out=${SIGNOFF_DIR:-build/$bench}
mkdir -p "$out"

for tool in iverilog vvp; do
  command -v $tool >/dev/null || { echo "$bench: $tool is not on this machine"; exit 1; }
done

# one figure line, a whole number, or the bench fails
figure() {
  local log=$1 name=$2
  grep -Eq "^$name = [0-9]+\$" "$log" || { echo "$bench: no '$name' line in $log"; exit 1; }
  grep -E "^$name = " "$log" | tail -n 1 | sed -E "s/^$name = //"
}

# the gate netlist, as the flow would map it (no low-power cells), and the cells' models
gates() {
  command -v yosys >/dev/null || { echo "$bench: yosys is not on this machine"; exit 1; }
  hd=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd
  lib=$hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
  cells=("$hd/verilog/primitives.v" "$hd/verilog/sky130_fd_sc_hd.v")
  for f in "$lib" "${cells[@]}"; do
    [ -s "$f" ] || { echo "$bench: $f is missing"; exit 1; }
  done
  yosys -q -l "$out/yosys.log" -p "read_slang rtl/vbr_selftest.sv; hierarchy -top vbr_selftest;
    synth -top vbr_selftest -flatten; dfflibmap -dont_use *lpflow* -liberty $lib;
    abc -dont_use *lpflow* -liberty $lib;
    hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO;
    opt_clean -purge; write_verilog -noattr -noexpr $out/vbr_selftest_gates.v" \
    || { tail -n 20 "$out/yosys.log"; echo "$bench: synthesis failed"; exit 1; }
  grep -q 'sky130_fd_sc_hd__df' "$out/vbr_selftest_gates.v" \
    || { echo "$bench: the netlist has no sky130_fd_sc_hd flops"; exit 1; }
  netlist=("$out/vbr_selftest_gates.v" "${cells[@]}")
}

# run NAME FIGURE: the compiled NAME, its log shown without the figure line; sets n
run() {
  local log=$out/$1.log
  vvp -n "$out/$1.vvp" > "$log" 2>&1 || { cat "$log"; echo "$bench: the $1 run failed"; exit 1; }
  n=$(figure "$log" "$2")
  echo "-- $1"
  grep -Ev "^$2 = |[$]finish called" "$log" || true
}

case $bench in
selftest)
  gates
  iverilog -g2012 -o "$out/selftest_rtl.vvp" tb/vbr_selftest_tb.sv model/vbr_model.sv rtl/vbr_selftest.sv
  run selftest_rtl failures
  rtl=$n
  read -r t_off t_timeout t_mux < <(sed -nE 's/^product counts: T_OFF ([0-9]+) T_TIMEOUT ([0-9]+) T_MUX ([0-9]+)$/\1 \2 \3/p' "$out/selftest_rtl.log")
  [ -n "${t_mux:-}" ] || { echo "selftest: no product counts in the rtl run"; exit 1; }
  iverilog -g2012 -DGATES -DGATES_T_OFF=$t_off -DGATES_T_TIMEOUT=$t_timeout -DGATES_T_MUX=$t_mux \
    -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$out/selftest_gates.vvp" tb/vbr_selftest_tb.sv model/vbr_model.sv "${netlist[@]}"
  run selftest_gates failures
  echo "rtl: $rtl failures; gates: $n failures"
  echo "failures = $((rtl + n))"
  ;;
selftest_reset)
  gates
  # rtl; cells' functional models (unit delay); cells' timing models (timing checks off)
  iverilog -g2012 -o "$out/reset_rtl.vvp" tb/vbr_selftest_reset_tb.sv rtl/vbr_selftest.sv
  iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$out/reset_gates.vvp" tb/vbr_selftest_reset_tb.sv "${netlist[@]}"
  iverilog -g2012 -o "$out/reset_gates_timing.vvp" tb/vbr_selftest_reset_tb.sv "${netlist[@]}" 2> "$out/iverilog_timing.log"
  total=0
  for r in rtl gates gates_timing; do
    run reset_$r unknown_outputs
    echo "$r: $n unknown outputs"
    total=$((total + n))
  done
  echo "unknown_outputs = $total"
  ;;
*)
  echo "usage: tb/run.sh selftest | selftest_reset"
  exit 1
  ;;
esac
