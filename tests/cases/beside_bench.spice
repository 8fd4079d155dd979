* divider bench with one control block that prints and one corner block
Vdd vdd 0 1.8
R1 vdd out 1k
R2 out 0 3k
.control
op
let gain_db = 20*log10(v(out)/v(vdd))
print gain_db
.endc

* corner: tt, process tt, 27 C
.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.temp 27
* corner end

.end
