.subckt top a gnd
xmystery a gnd missing_cell
.ends top
