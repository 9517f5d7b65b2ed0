* schematic of the spirals that tests/test_spiral_check.py draws
.subckt case a b c e vss
XLa a b vss inductor w=8u s=2.1u d=140u nr_r=2
XLb b c vss inductor w=8u s=2.1u d=150u nr_r=3
XLc c e vss inductor w=8u s=2.1u d=160u nr_r=1
.ends case
