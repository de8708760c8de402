* Stand-in for the well diode subcircuit of gyrator_wk4n
.subckt gyrator_wk4n_wells P VDD VSS IBIAS
xw0 P VSS ddnwpsub w=1u l=1u ab=51e-12 pb=29.5e-6
.ends gyrator_wk4n_wells
