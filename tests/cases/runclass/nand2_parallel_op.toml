# node voltages of the made-up NAND at each input vector (bits A B), written for the tests at a 1.8 V supply
[v00]
in_a = 0.0
in_b = 0.0
out_y = 1.8
"xdut.mid" = 0.31
vpwr = 1.8
vpb = 1.8

[v01]
in_a = 0.0
in_b = 1.8
out_y = 1.8
"xdut.mid" = 0.0
vpwr = 1.8
vpb = 1.8

[v10]
in_a = 1.8
in_b = 0.0
out_y = 1.8
"xdut.mid" = 1.24
vpwr = 1.8
vpb = 1.8

[v11]
in_a = 1.8
in_b = 1.8
out_y = 0.0
"xdut.mid" = 0.0
vpwr = 1.8
vpb = 1.8
