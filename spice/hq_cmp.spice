.subckt hq_cmp inp inn az clk en q vtail vdd vss
.ends hq_cmp
