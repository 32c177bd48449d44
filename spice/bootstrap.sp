.subckt bootstrap vin gate ck ckb avdd avss size=18u

* boost capacitor
xboost top bottom cap_cmim w={size} l={size} mm_ok=1  $ several times its gate load

* recharge while off
xchargen bottom ckb avss avss sg13_lv_nmos w=2u l=0.13u  $ resets bottom plate in a phase
xchargep top gate avdd top sg13_lv_pmos w=2u l=0.13u  $ refills top plate in a phase

* turn on
xpullx x ck bottom avss sg13_lv_nmos w=1u l=0.13u  $ starts the boost
xholdx x gate bottom avss sg13_lv_nmos w=1u l=0.13u  $ keeps top pmos on
xlift gate x top top sg13_lv_pmos w=4u l=0.13u  $ charges switch gates fast
xfollow vin gate bottom avss sg13_lv_nmos w=2u l=0.13u  $ puts input under boost cap

* turn-on assist
* The bottom plate has only junctions to ground and fell to -0.5 V while the lift drew the gates'
* charge with the follower still off. xstart feeds it from the input from the clock edge, and
* xpreload gives the gates their first 0.7 V from avdd, so the gates keep close behind the top plate.
xstart vin ck bottom avss sg13_lv_nmos w=1.5u l=0.13u  $ smallest that holds bottom above -20 mv
xpreload avdd ck guard avss sg13_lv_nmos w=4u l=0.13u  $ as discharge, holds chargep to 1.32 v at ff_cold

* turn off
xreleasex x ck avdd avdd sg13_lv_pmos w=1u l=0.13u  $ turns top pmos off
xguard gate avdd guard avss sg13_lv_nmos w=4u l=0.13u  $ keeps vds of discharge below avdd
xdischarge guard ckb avss avss sg13_lv_nmos w=4u l=0.13u  $ gate off within 50 ps

.ends
