* layout test case: two capacitors whose floorplan crosses their trunks on one metal
.subckt layout_pair a b vss
XC1 a vss cap_cmim w=10u l=10u m=1
XC2 b vss cap_cmim w=10u l=10u m=1
.ends layout_pair
