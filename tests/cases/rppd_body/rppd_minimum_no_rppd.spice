* rppd_minimum without its resistor line
.subckt rppd_minimum A B VSS
.ends rppd_minimum
