#!/bin/sh
# usage: run_op.sh NETLIST PARAMS OUTDIR  -- op bench at tt ss ff sf fs x (-40, 27, 85 C) and tt at 0.855/0.945 V
# (NETLIST gets a bench-only current source IJX at BP for the junction-doubling test)
set -e
HERE=$(cd "$(dirname "$0")" && pwd)
NET=$(realpath "$1"); PRM=$(realpath "$2"); OUT=$3
mkdir -p "$OUT"; cd "$OUT"; cp "$HERE/.spiceinit" .
sed 's/^\.ends/IJX BP VSS dc 0\n.ends/' "$NET" > net_ij.spice
for c in tt ss ff sf fs; do
  sed "s/CORNER/$c/g; s#NETLIST#$PWD/net_ij.spice#; s#PARAMS#$PRM#" "$HERE/bench_op.spice" > op_$c.spice
done
for c in tt ss ff sf fs; do echo $c; done | xargs -P2 -I{} sh -c 'taskset -c 6,7 ngspice -b op_{}.spice > op_{}.log 2>&1'
python3 "$HERE/table_op.py" op_tt.log op_ss.log op_ff.log op_sf.log op_fs.log
