#!/usr/bin/env bash
# known answers for the self-test's benches
set -euo pipefail
cd "$(dirname "$0")/.."
scratch=$(mktemp -d "${TMPDIR:-/tmp}/vbr_selftest_tests.XXXXXX")
trap 'rm -rf "$scratch"' EXIT
bad=0

copy() {
  rm -rf "$scratch/p"
  mkdir -p "$scratch/p"
  cp -r rtl model tb "$scratch/p/"
}

# figure NAME from a run of tb/run.sh BENCH in the scratch copy; "fail" if it exits non-zero
figure() {
  local bench=$1 name=$2 log
  log=$scratch/p/run.log
  if bash "$scratch/p/tb/run.sh" "$bench" > "$log" 2>&1; then
    grep -E "^$name = [0-9]+\$" "$log" | tail -n 1 | sed -E "s/^$name = //"
  else
    echo fail
  fi
}

# mutate FILE PERL-EXPRESSION: the expression must change the file
mutate() {
  local file=$scratch/p/$1
  cp "$file" "$file.orig"
  perl -0pi -e "$2" "$file"
  if cmp -s "$file" "$file.orig"; then echo "tests: mutant left $1 unchanged: $2"; bad=1; return 1; fi
}

expect() {
  local what=$1 got=$2 want=$3
  case $want in
    zero)     [ "$got" = 0 ] ;;
    above)    [[ "$got" =~ ^[0-9]+$ ]] && [ "$got" -gt 0 ] ;;
    fail)     [ "$got" = fail ] ;;
  esac && echo "ok   $what: $got" || { echo "MISS $what: $got, expected $want"; bad=1; }
}

copy
expect "clean rtl, selftest failures" "$(figure selftest failures)" zero
expect "clean rtl, unknown outputs" "$(figure selftest_reset unknown_outputs)" zero

# slips that the bench must catch
rtl=rtl/vbr_selftest.sv
declare -A slips=(
  [one_flop]='s/ON: if \(r2\)/ON: if (r1)/'
  [no_synchroniser]='s/ON: if \(r2\)/ON: if (ready)/'
  [no_low_check]='s/err_stuck <= r2;/err_stuck <= 1'"'"'b0;/'
  [count_one_over]='s/(err_late <= \(count > late_limit\);)/$1 count <= count + 1'"'"'b1;/'
  [late_at_limit]='s/count > late_limit/count >= late_limit/'
  [off_one_short]='s/TW'"'"'\(T_OFF - 1\)/TW'"'"'(T_OFF - 2)/'
  [mux_one_long]='s/TW'"'"'\(T_MUX - 1\)/TW'"'"'(T_MUX)/'
  [eight_codes]='s/tsel == 4'"'"'d9/tsel == 4'"'"'d8/'
  [no_timeout]='s/err_timeout <= 1'"'"'b1;/err_timeout <= 1'"'"'b0;/'
  [timeout_early]='s/CW'"'"'\(T_TIMEOUT - 1\)/CW'"'"'(T_TIMEOUT - 2)/'
  [late_kept]='s/(err_late    <= 1'"'"'b0;.*?)\n\s*err_late    <= 1'"'"'b0;/$1/s'
  [en_low_in_mux]='s/(tsel <= tsel \+ 1'"'"'b1;)/begin $1 en <= (tsel != 4'"'"'d4); end/'
)
for slip in "${!slips[@]}"; do
  copy
  mutate $rtl "${slips[$slip]}" || continue
  expect "slip $slip, selftest failures" "$(figure selftest failures)" above
done

# a flop left out of reset: every run of the reset test must see it
copy
mutate $rtl 's/\n\s*tsel        <= 4.d0;(\n\s*done        <= 1.b0;\n\s*err_stuck)/$1/'
expect "tsel not reset, unknown outputs" "$(figure selftest_reset unknown_outputs)" above
grep -Eq '^rtl: [1-9]' "$scratch/p/run.log" && grep -Eq '^gates: [1-9]' "$scratch/p/run.log" \
  && echo "ok   tsel not reset, seen in rtl and gates" || { echo "MISS tsel not reset, not seen in both runs"; bad=1; }

# failures that must stop the script
copy
mutate $rtl 's/endmodule/endmodul/'
expect "rtl that does not compile" "$(figure selftest failures)" fail
copy
mutate tb/vbr_selftest_tb.sv 's/\$display\("failures = %0d", failures\);\n\s*\$finish;\n\s*end\n\n/\$finish;\n  end\n\n/'
expect "bench without its figure line" "$(figure selftest failures)" fail
copy
expect "kit missing" "$(PDK_ROOT=/nokit figure selftest_reset unknown_outputs)" fail
expect "no bench named" "$(figure nobench failures)" fail

[ $bad = 0 ] && echo "selftest tests: all passed" || { echo "selftest tests: some failed"; exit 1; }
