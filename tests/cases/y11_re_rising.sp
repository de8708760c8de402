* 50 ohm and 1 pF in series across the port, with 10 kohm across it, so Re Y11 rises over the sweep
.subckt gyrator_wk4n P VDD VSS IBIAS
rs P mid 50
cs mid VSS 1p
rp P VSS 10k
rsupply VDD VSS 1.2k
rbias IBIAS VSS 10k
.ends gyrator_wk4n
