* lna with its off-core coils, lna_core is supplied separately
.include coil.spice

.subckt lna inp inn outp outn hg en iref vdd vss
* gate coils, q of 15
xlgp inp gp vss coil l=9n q=15 cp=30f
xlgn inn gn vss coil l=9n q=15 cp=30f

* source coils, q of 10
xlsp sp vss vss coil l=1.25n q=10 cp=10f
xlsn sn vss vss coil l=1.25n q=10 cp=10f

* load coils, q of 10
xldp vdd outp vss coil l=5.8n q=10 cp=20f
xldn vdd outn vss coil l=5.8n q=10 cp=20f

xcore gp gn sp sn outp outn hg en iref vdd vss lna_core
.ends lna
