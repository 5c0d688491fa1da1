* Lumped coil, Q of 10 at 1.6 GHz
.subckt coil a b l=1n
* Series loss sets Q at low frequency, shunt loss at high frequency (w0 = 2 pi 1.6 GHz)
rs a mid {1.00530964915e10*l/20}
l1 mid b {l}
rp mid b {20*1.00530964915e10*l}
.ends coil
