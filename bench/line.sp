pohsib line sensitivity, fast range, supply swept from 2.7 to 3.6 V

.include sweep.sp
.end
