Noise contributions as printed by ngspice
vin in 0 dc 0 ac 1
r1 in out 1k
r2 out 0 2k
c1 out 0 1p
.control
noise v(out) vin dec 2 1e6 1e9 1
setplot noise2
print all > noise_contrib.txt
.endc
.end
