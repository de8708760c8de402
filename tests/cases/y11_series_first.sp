* Capacitive at the start: 4 nH, 2 ohm and 0.3 pF in series, with 0.05 pF across the port
* Im Y11 crosses downward at the series resonance, 4.59 GHz, and upward again at 12.2 GHz.
* The 10 kohm gives the port a DC path.
.subckt gyrator_wk4n P VDD VSS IBIAS
rs P a 2
ls a b 4n
cs b VSS 0.3p
cp P VSS 0.05p
rp P VSS 10k
rsupply VDD VSS 1.2k
rbias IBIAS VSS 10k
.ends gyrator_wk4n
