* the tiny test layout
.subckt top a b
.ends top
