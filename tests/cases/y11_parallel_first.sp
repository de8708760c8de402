* Inductive at the start: 4 nH, 0.3 pF and a series 1 nH and 0.1 pF, all across the port
* Im Y11 crosses upward at 3.95 GHz, down through the series pole at 15.9 GHz and up again at 18.5 GHz.
* The 10 kohm only gives Re Y11 a value.
.subckt gyrator_wk4n P VDD VSS IBIAS
l1 P VSS 4n
c1 P VSS 0.3p
l2 P mid 1n
c2 mid VSS 0.1p
rp P VSS 10k
rsupply VDD VSS 1.2k
rbias IBIAS VSS 10k
.ends gyrator_wk4n
