#!/bin/sh
# Stands in for ngspice in the lookup-table tests: writes part of one sweep, then fails as a crashed run would.
printf ' v-sweep @n.xnmos1.nsg13_lv_nmos[ids]\n 0.0 1e-9\n' > mos_0.txt
echo "simulation interrupted"
exit 3
