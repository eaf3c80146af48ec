.subckt hq_calinj inj injb en bpp bpn vtail vdd vss
.ends hq_calinj
