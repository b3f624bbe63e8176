* lumped coil for the off-core gate, source and load inductors
.subckt coil a b vss l=1n q=10 cp=20f
* series loss gives the stated q at 2.0 GHz and carries the dc current
lseries a m {l}
rloss m b {2*3.14159265*2e9*l/q}
ca a vss {cp/2}
cb b vss {cp/2}
.ends coil
