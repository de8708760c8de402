* The 3 GHz dip of y11_re_dip.sp with -150 ohm across the port, so the least Re Y11 is 1 / 220 - 1 / 150 ohm
.subckt gyrator_wk4n P VDD VSS IBIAS
rs P tank 20
rt tank VSS 200
lt tank VSS 1n
ct tank VSS 2.81448p
rn P VSS -150
rsupply VDD VSS 1.2k
rbias IBIAS VSS 10k
.ends gyrator_wk4n
