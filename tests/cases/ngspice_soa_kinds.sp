single npn13G2 past each limit
.lib cornerHBT.lib hbt_typ
.option warn=1 maxwarns=1000
vc c 0 pwl(0 0 1n 2.5 2n 2.5 3n 0.5 7n 0.5 8n 6 9n 6 10n 0.5)
vb b 0 pwl(0 0.8 4n 0.8 5n -2.0 6n 0.8)
ve e 0 0
x1 c b e 0 npn13G2 Nx=1
xq2 c b e 0 npn13G2v Nx=1 le=1u
.tran 10p 11n
.control
run
.endc
.end
