* bias_comp

.subckt bias_comp VDD PG NG
* sense device, 0.3/1.05 from the slope equation: about 2.05 uA at 0.46 %/V nulls the mean
* slope of sinks and sources
XMS NG PG VDD VDD sg13_hv_pmos w=0.3u l=1.05u as=0.1p ad=0.1p ps=1.28u pd=1.28u
.ends bias_comp
