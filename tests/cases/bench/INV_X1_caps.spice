* stand-in for INV_X1 in the energy bench: 10 fF on A, Y held at VSS through 1 kohm
.subckt INV_X1 A Y VDD VSS
CA A VSS 10f
RY Y VSS 1k
.ends INV_X1
