* An inductor of 10 nH with 50 ohm in series and 50 fF across it, with 10 fF more as its well
.subckt ai_rlc P VDD VSS IBIAS
rseries P mid 50
lseries mid VSS 10n
cacross P VSS 50f
rbias IBIAS VSS 1k
.ends ai_rlc

.subckt ai_rlc_well P VDD VSS IBIAS
cwell P VSS 10f
.ends ai_rlc_well

* The same inductor with 1 fF in all, which resonates above the sweep
.subckt ai_rl P VDD VSS IBIAS
rseries P mid 50
lseries mid VSS 10n
cacross P VSS 1f
rbias IBIAS VSS 1k
.ends ai_rl

.subckt ai_rl_well P VDD VSS IBIAS
.ends ai_rl_well
