* pohsib bench fixture

* battery with its source resistance
Rbat vbat vdd 0.5
Vipin vdd vdd_ip 0

* the instance stays ahead of the load devices, because mismatch is drawn in the order
* of the devices and every sample would otherwise change
Xdut vdd_ip 0 en range oesnk0 oesnk1 oesnk2 oesnk3 oesrc0 oesrc1
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 snk0 snk1 snk2 snk3 src0 src1 pohsib

.include board.sp
