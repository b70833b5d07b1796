soa_quiet: one npn13G2 held at 1.2 V Vce
.option warn=1
.options maxwarns=100000
Vc c 0 1.2
Vb b 0 0.75
Re e 0 10k
XQ1 c b e 0 npn13G2 Nx=1
.control
op
tran 10p 200p
let points = length(time)
print points
.endc
.end
