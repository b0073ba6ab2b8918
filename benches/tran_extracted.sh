#!/bin/bash
# tran bench at tt, 3.3 V, 50 uA on the extracted pump core with its well diodes
# put back, outside the sign-off run, which cannot simulate those diodes
set -euo pipefail
root=$(pwd)
dir=build/tran_extracted
cells="lvlshift clkgen passdev erroramp divider pulldown"
mkdir -p $dir

{ echo "negpump device list, extracted pump core"
  echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"
  for cell in $cells; do echo ".include $root/build/netlist/$cell.spice"; done
  echo ".include $root/build/layout/pumpcore_extracted.spice"
  echo ".include $root/spice/negpump.spice"
  echo "vvdd vdd 0 3.3"
  echo "vvccd vccd 0 1.8"
  echo "vvref vref 0 1.2"
  echo "xdut vdd vccd 0 clk en vref vout negpump"
  echo ".control"
  echo "listing e > listing.txt"
  echo "quit"
  echo ".endc"
  echo ".end"; } > $dir/saves.sp
(cd $dir && ngspice -n saves.sp < /dev/null > saves.log 2>&1)
python3 benches/stress.py --listing $dir/listing.txt --saves > $dir/saves.inc

sed -e '1d' \
    -e "s|^\.include spice/pumpcore.spice|.include $root/build/layout/pumpcore_extracted.spice|" \
    -e "s|^\.include build/stress/saves.inc|.include saves.inc|" \
    -e "s|^\.include spice/|.include $root/spice/|" benches/tran.sp > $dir/body.sp
{ echo "negpump transient at tt, 3.3 V, 50 uA, extracted pump core"
  echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"
  echo ".temp 27"
  echo ".param vdd=3.3 vccd=1.8 vref=1.2 iload=5e-5"
  for cell in $cells; do echo ".include $root/build/netlist/$cell.spice"; done
  echo ".include body.sp"; } > $dir/run.sp
(cd $dir && ngspice -b run.sp > run.log 2>&1) || { tail -20 $dir/run.log; exit 1; }
grep -E '^[a-z_]+ = ' $dir/run.log
python3 benches/stress.py --listing $dir/listing.txt --raw $dir/stress.raw
