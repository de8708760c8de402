* A cell with no n-well on a signal net, for the y11 bench on the stand-in cells
.subckt gyrator_wk4n_wells P VDD VSS IBIAS
.ends gyrator_wk4n_wells
