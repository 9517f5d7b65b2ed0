# layout test case: the trunks of a and b cross on TopMetal1

[die]
size = [100.0, 60.0]

[device.C1]
at = [10.0, 10.0]

[device.C2]
at = [50.0, 10.0]

[net.a]
layer = "TopMetal1"
width = 2.0
path = [[0.0, 40.0], [70.0, 40.0]]

[net.b]
layer = "TopMetal1"
width = 2.0
path = [[60.0, 30.0], [60.0, 50.0]]

[net.vss]
layer = "Metal2"
width = 2.0
path = [[0.0, 3.0], [100.0, 3.0]]
