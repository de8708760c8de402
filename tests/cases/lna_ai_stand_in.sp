* The active inductor as the test cells hold it: M1 alone, diode-connected on P and fed from VSS so
* that the supply current is left as it was, and M2's well as the kit's diode from P to VSS
.subckt ai_stand_in P VDD VSS IBIAS
ifeed VSS P 20u
xm1 P P VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends ai_stand_in

.subckt ai_stand_in_well P VDD VSS IBIAS
xwell1 P VSS ddnwpsub w=4.884u l=5.368u ab=2.62173e-11 pb=2.0504e-05
.ends ai_stand_in_well

* A well without its diode, which puts a misspelt P on no element
.subckt ai_bare_well P VDD VSS IBIAS
.ends ai_bare_well
