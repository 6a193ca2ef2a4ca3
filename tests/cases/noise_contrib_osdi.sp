Noise contributions of a kit poly resistor (an OSDI model) beside a plain resistor
* run beside the kit's .spiceinit, which loads the OSDI models and finds the model files
.lib cornerRES.lib res_typ
vin in 0 dc 0 ac 1
xr1 in out 0 rppd w=1u l=5u
r2 out 0 2k
c1 out 0 1p
.control
noise v(out) vin dec 2 1e6 1e9 1
setplot noise2
print all > noise_contrib_osdi.txt
.endc
.end
