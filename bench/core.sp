pohsib_core line sensitivity, drawn core driven by the enable inverter, 2.7 to 3.6 V

.include sweep.sp
.end
