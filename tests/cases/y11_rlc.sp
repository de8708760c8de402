* 4 nH with 5 ohm in series and 0.3 pF across the port
.subckt gyrator_wk4n P VDD VSS IBIAS
rs P mid 5
ls mid VSS 4n
cp P VSS 0.3p
rsupply VDD VSS 1.2k
rbias IBIAS VSS 10k
.ends gyrator_wk4n
