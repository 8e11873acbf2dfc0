#!/usr/bin/env bash
# Build build/cosim/coptra_cosim.so, the loop logic for ngspice's d_cosim.
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
out="$root/build/cosim"
scripts="${NGSPICE_SCRIPTS:-/usr/local/share/ngspice/scripts}"
rtl=(rtl/loop_filter.sv rtl/lock_detect.sv rtl/band_search.sv rtl/gain_calc.sv rtl/code_table.sv rtl/sequencer.sv rtl/regs.sv rtl/coptra_ctrl.sv)

for tool in ngspice verilator g++; do
    command -v "$tool" >/dev/null || { echo "build_cosim: $tool not found" >&2; exit 1; }
done
[ -f "$scripts/vlnggen" ] && [ -f "$scripts/src/verilator_shim.cpp" ] ||
    { echo "build_cosim: vlnggen or its shim not found under $scripts" >&2; exit 1; }

mkdir -p "$out"
work="$(mktemp -d "$out/work.XXXXXX")"
trap 'rm -rf "$work"' EXIT

# vlnggen names the library after the first *.v argument, so the wrapper is
# linked in under that suffix and every file is read as SystemVerilog.
ln -s "$root/rtl/cosim/coptra_cosim.sv" "$work/coptra_cosim.v"
for file in "${rtl[@]}"; do
    ln -s "$root/$file" "$work/"
done

# The stock shim tests output bits with an int (1 << i), which is undefined
# for the 33-bit output vector: dout[32] then reads back dout[0], and dout[31]
# reads dout[31] or dout[32].
# vlnggen looks for the shim in the working folder first, so a copy widened
# to 64 bits is placed there.
mkdir -p "$work/src/ngspice"
cp "$scripts"/src/ngspice/*.h "$work/src/ngspice/"
cp "$scripts/src/verilator_main.cpp" "$work/src/"
sed 's/(1 << /(1ULL << /g' "$scripts/src/verilator_shim.cpp" > "$work/src/verilator_shim.cpp"
if grep -q '(1 << ' "$work/src/verilator_shim.cpp" || ! grep -q '(1ULL << ' "$work/src/verilator_shim.cpp"; then
    echo "build_cosim: shim patch did not apply" >&2
    exit 1
fi

(
    cd "$work"
    unset CFLAGS CXXFLAGS
    ngspice "$scripts/vlnggen" -- -sv -Wall --top-module coptra_cosim \
        coptra_cosim.v "${rtl[@]##*/}"
) > "$out/build.log" 2>&1 || true

# vlnggen quits with status 0 on a failed compile, so the library is the test.
# A stale library is removed so that no bench runs logic older than rtl/.
if [ ! -s "$work/coptra_cosim.so" ]; then
    rm -f "$out/coptra_cosim.so"
    tail -n 30 "$out/build.log" >&2
    echo "build_cosim: no library built, see $out/build.log" >&2
    exit 1
fi
mv -f "$work/coptra_cosim.so" "$out/coptra_cosim.so"
echo "built $out/coptra_cosim.so"
