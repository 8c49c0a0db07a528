* LugVband bench reference

* the two groundings of the benches
* ground=0 takes VSS as the reference, a plane under the core that the
* ports' grounds reach through the ground network. ground=1 takes the ports'
* grounds GIN and GOUT as the reference, and VSS reaches it through 500 pH,
* a supply pad. The ties that are off are left open at 1 Gohm.
.subckt lvb_reference GIN GOUT VSS ground=0
Lvss VSS 0 {ground == 1 ? 500p : 1f}
Rgin GIN 0 {ground == 1 ? 1m : 1G} noisy=0
Rgout GOUT 0 {ground == 1 ? 1m : 1G} noisy=0
.ends lvb_reference
