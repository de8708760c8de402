* 20 ohm in series with 200 ohm, 1 nH and 2.81448 pF in parallel, resonating at 3 GHz
* Re Y11 is least at the tank's resonance, 1 / 220 ohm.
.subckt gyrator_wk4n P VDD VSS IBIAS
rs P tank 20
rt tank VSS 200
lt tank VSS 1n
ct tank VSS 2.81448p
rsupply VDD VSS 1.2k
rbias IBIAS VSS 10k
.ends gyrator_wk4n
