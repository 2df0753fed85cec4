#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/../.."

out=${SIGNOFF_DIR:-build/rtl}
mkdir -p "$out"

fail() {
  echo "rtl: $1" >&2
  exit 1
}

# COMPILE
iverilog -g2012 -Wall -s tb_revku -o "$out/tb_revku.vvp" \
  benches/rtl/tb_revku.sv rtl/revku_cal.sv rtl/revku_model.sv >&2 || fail "tb_revku does not compile"
iverilog -g2012 -Wall -s tb_reset -o "$out/tb_reset.vvp" \
  benches/rtl/tb_reset.sv rtl/revku_cal.sv >&2 || fail "tb_reset does not compile"

# RUN
vvp -N "$out/tb_revku.vvp" > "$out/tb_revku.log" 2>&1 || { tail -n 20 "$out/tb_revku.log" >&2; fail "tb_revku did not run to its end"; }
vvp -N "$out/tb_reset.vvp" > "$out/tb_reset.log" 2>&1 || { tail -n 20 "$out/tb_reset.log" >&2; fail "tb_reset did not run to its end"; }

# FIGURES
# Each figure must be printed exactly once, or none is given.
figure() {
  local lines
  lines=$(grep -E "^$2 = [0-9]+$" "$out/$1.log")
  [ "$(printf '%s\n' "$lines" | grep -c .)" -eq 1 ] || fail "$1 printed $2 other than once"
  printf '%s\n' "$lines"
}
failures=$(figure tb_revku failures) || exit 1
checks=$(figure tb_revku checks) || exit 1
unknown=$(figure tb_reset unknown_outputs) || exit 1

grep -E '^(FAIL|UNKNOWN) ' "$out/tb_revku.log" "$out/tb_reset.log" --no-filename
echo "$checks"
echo "$failures"
echo "$unknown"
