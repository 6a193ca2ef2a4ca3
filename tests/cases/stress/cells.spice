* cells for the SOA counter case
.subckt follower c b e sub
XQF_P c b e sub npn13G2 Nx=1 ; emitter follower
.ends follower

.SUBCKT Pair vcc bias em vee params: nx=1
Xcore vcc bias
+ mid vee follower
XQ2 vcc bias em vee npn13G2v Nx=1 le=1u
Rload mid vee 1k
XMSW em gate mid vee sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Vgate gate vee 0.5
.ENDS
