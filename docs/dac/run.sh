#!/usr/bin/env bash
# The DAC architecture's prototype runs (docs/design.md, "The DAC: architecture by hand analysis"): the figures
# that section quotes, remade in a folder of their own. Not a bench of the library and not run by CI: the DAC
# cell's own benches replace it. Needs .venv (racer's .spiceinit) and ngspice; one ngspice at a time.
#   bash docs/dac/run.sh OUT_DIR
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd); out=${1:?usage: run.sh OUT_DIR}
mkdir -p "$out"; cd "$out"
"$here/../../.venv/bin/python" -c 'from racer import kit; print(kit.spiceinit_text(), end="")' > .spiceinit
cpu() { awk '/analysis time/{print $NF}' "$1"; }
# 1. one operating point of the string and both trees (875 hv devices, code 2048), plain and with the nodesets
python3 "$here/gen.py" op_plain.sp --mode op --nofine --rw 4u --rl 4u --wn 0.5u --wp 1u
python3 "$here/gen.py" op_ns.sp --mode op --nofine --rw 4u --rl 4u --wn 0.5u --wp 1u --nodeset --opts klu
for n in op_plain op_ns; do ngspice -b $n.sp > $n.log 2>&1; echo "op $n: $(cpu $n.log) s analysis"; done
# 2. settling of the mid-scale carry (2047 -> 2048) and a coarse step (1024 -> 1040): 4u x 4u units, 0.5u/1u switches
for case in "2047 2048" "1024 1040"; do
  set -- $case; n=settle_$1_$2; c="--rw 4u --rl 4u --wn 0.5u --wp 1u --nodeset --opts klu"
  python3 "$here/gen.py" $n.op.sp --mode op --codeA $2 $c; ngspice -b $n.op.sp > $n.op.log 2>&1
  eb=$(awk '/^v\(e\) =/{print $3}' $n.op.log); ob=$(awk '/^v\(o\) =/{print $3}' $n.op.log)
  python3 "$here/gen.py" $n.sp --mode tran --codeA $1 --codeB $2 --tstep 1n --tstop 1u --wrdata $n.txt $c
  ngspice -b $n.sp > $n.log 2>&1
  echo "tran $1 -> $2: $(cpu $n.log) s analysis"; python3 "$here/settle.py" $n.txt $eb $ob --codeA $1 --codeB $2
done
# 3. mismatch: 4 strings of 256 rppd (2u x 8u, 4u x 16u) and 256 cmim units of 12.5 fF, three seeds each
for s in 1 2 3; do
  for r in "2u 8u" "4u 16u"; do
    set -- $r; n=r_$1_$2_s$s; python3 "$here/gen_mm.py" res $n.sp $1 $2 $s; ngspice -b $n.sp > $n.log 2>&1
    echo "rppd $1 x $2 seed $s: $(python3 "$here/ana_mm.py" res $n.log)"
  done
  n=c_s$s; python3 "$here/gen_mm.py" cap $n.sp 2.8339u $s; ngspice -b $n.sp > $n.log 2>&1
  echo "cmim 12.5 fF seed $s: $(python3 "$here/ana_mm.py" cap allac.txt)"
done
# 4. the rejected full string: 2^12 rppd units and 4160 hv switches, one 300 ns transient of the carry (timed only)
python3 "$here/fullstring.py" 12 full12.sp; ngspice -b full12.sp > full12.log 2>&1
echo "full string, 12 bits: $(cpu full12.log) s analysis, $(grep -c '^XS' full12.sp) tap switches"
# 5. the mid-scale carry at three corners, the string's middle tap free and tied to VCM (--tie; ngspice's default
#    solver: KLU stops the tied transient with "timestep too small"); E's settling (the worst of E, O and V_x)
for corner in "tt mos_tt res_typ cap_typ 27 0.8" "ss mos_ss res_wcs cap_wcs 125 0.81437" "ff mos_ff res_typ cap_typ -40 0.79996"; do
  set -- $corner; cc="--mos $2 --res $3 --cap $4 --temp $5"; g=$6
  for tie in free tied; do
    n=carry_$1_$tie; c="--rw 4u --rl 4u --wn 0.5u --wp 1u --nodeset $cc"
    if [ $tie = tied ]; then c="$c --tie"; else c="$c --opts klu"; fi
    python3 "$here/gen.py" $n.op.sp --mode op --codeA 2048 $c; ngspice -b $n.op.sp > $n.op.log 2>&1
    eb=$(awk '/^v\(e\) =/{print $3}' $n.op.log); ob=$(awk '/^v\(o\) =/{print $3}' $n.op.log)
    python3 "$here/gen.py" $n.sp --mode tran --codeA 2047 --codeB 2048 --tstep 1n --tstop 1u --wrdata $n.txt $c
    ngspice -b $n.sp > $n.log 2>&1
    echo "carry at $1, middle tap $tie ($(cpu $n.log) s): $(python3 "$here/settle.py" $n.txt $eb $ob --codeA 2047 --codeB 2048 --g $g | grep '^E ')"
  done
done
