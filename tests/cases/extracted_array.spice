* rufsar_cdac, extracted by Magic (cut down: one device a bit on p, two bits on n)
.subckt rufsar_cdac top_p top_n bot_p9 bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0
+ bot_n9 bot_n8 bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0 vss
X0 top_p bot_p9 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X1 top_p bot_p1 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X2 vss vss sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X3 top_n bot_n9 sky130_fd_pr__cap_mim_m3_1 l=1 w=1 m=2
X4 top_n bot_n0 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
Cw0 bot_p1 top_p 1.6e-16
Cw1 bot_p9 bot_p1 4e-15
Cw2 top_p untied_substrate 5e-15
Cw3 bot_n9 top_p 2e-17
Cw4 top_n vss 5e-14
Cw5 bot_p1 0 1e-16
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends rufsar_cdac
