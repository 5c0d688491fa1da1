* Lumped coil, Q of 10 at 1.6 GHz
.subckt coil a b l=1n
.param w0 = {2*3.14159265358979*1.6e9}

* Series loss sets Q at low frequency, shunt loss at high frequency
rs a mid {w0*l/20}
l1 mid b {l}
rp mid b {20*w0*l}
.ends coil
