Impedance of the lumped coil
.include CELLS/coil.spice
itest 0 a dc 0 ac 1
xcoil a 0 coil l=5n
.control
ac lin 18 0.8e9 2.5e9
wrdata coil.txt v(a)
.endc
.end
