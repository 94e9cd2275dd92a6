pohsib line sensitivity, drawn macro with its own enable inverter, 2.7 to 3.6 V

.include sweep.sp
.end
