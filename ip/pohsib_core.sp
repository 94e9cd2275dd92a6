* pohsib_core

.subckt pohsib_core VDD VSS EN ENB RANGE OESNK0 OESNK1 OESNK2 OESNK3 OESRC0 OESRC1
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 SNK0 SNK1 SNK2 SNK3 SRC0 SRC1
Xloop VDD VSS EN ENB PG NG bias_loop
Xcomp VDD PG NG bias_comp
Xstartup VDD VSS EN ENB PG NG S bias_startup
Xarray VDD VSS EN ENB PG NG S RANGE OESNK0 OESNK1 OESNK2 OESNK3 OESRC0 OESRC1
+ SNK0 SNK1 SNK2 SNK3 SRC0 SRC1 bias_array
Xtrim VDD VSS EN PG TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 bias_trim
.ends pohsib_core
