* The cells of bench comparator
* strongarm
.subckt strongarm inp inn clk out vdd vss
.ends strongarm
