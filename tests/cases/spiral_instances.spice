* spiral instances read by tests/test_spiral.py
.subckt spiral_cases a b c e vss
XLref a b vss inductor w=8u s=2.1u d=160u nr_r=2
XLthree b c vss inductor w=8u s=2.1u d=124u nr_r=3
XLone c e vss inductor w=8u s=2.1u d=300u nr_r=1
.ends spiral_cases
