* layout test case: the pa_stage topology with fixed sizes, a continuation line and comments
.subckt layout_stage g3 vcasc rf_out vdd vss
XM3 d3 g3 vss vss sg13_lv_nmos w=160u l=0.13u ng=80 m=1
XM4 d4 g4 d3 vss sg13_lv_nmos w=160u l=0.13u
+ ng=80 m=1 $ cascode
XRg4 vcasc g4 vss rppd w=1u l=19.08u m=1 b=0
XCg4 g4 vss cap_cmim w=14.09u l=14.09u m=1
XLp vdd d4 vss inductor w=8u s=2.1u d=157.35u nr_r=2
XCp d4 vss cap_cmim w=16.18u l=16.18u m=1
XLs d4 ls vss inductor w=8u s=2.1u d=213.39u nr_r=2
XCs ls rf_out cap_cmim w=22.45u l=22.45u m=1
.ends layout_stage
