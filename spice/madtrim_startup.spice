* Madtrim start-up: senses cascoded core current, kicks the mirror and pulls the cascode gate
.subckt madtrim_startup VDD VDDI VSS PD VBP VBPC GS G D3

* Sense: a mirror unit through a cascode unit into SNS, against a quarter of a pair unit on G.
* Current that has not passed a cascode never reaches SNS, so clamped cascodes read as dead.
xps SP VBP VDDI VDD sg13_lv_pmos w=2u l=10u ng=2
xpcs SNS VBPC SP VDD sg13_lv_pmos w=1u l=2u
xns SNS G VSS VSS sg13_lv_nmos w=0.5u l=10u
* Leaker holds SNS low while the core is dead and both sense devices are off
xnl SNS VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* 75 fF on SNS and KICK slows the start-up loop below the core's own response. Without it
* the kick and the sense relax against each other at low supply on a ramp.
xcsns SNS VSS cap_cmim w=7u l=7u

* KICK = NOR(SNS, PD), from VDD so that PD holds it low while VDDI is off
xka KM SNS VDD VDD sg13_lv_pmos w=0.15u l=2u
xkb KICK PD KM VDD sg13_lv_pmos w=0.15u l=2u
xkc KICK SNS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xkd KICK PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xckick KICK VSS cap_cmim w=7u l=7u

* Kick: VBP into N3's drain D3 through two long devices, which turns the whole mirror on and,
* through the N3 follower, lifts the self-cascode. A kick into GS itself overdrove N3, pulled
* D3 and the N2 cascode gate down and let the core collapse after release. Off, the devices
* sit at V_GS near -D3 (-0.3 to -0.56 V) and leak far below a picoamp.
xkva VBP KICK KVM VSS sg13_lv_nmos w=0.15u l=2u
xkvb KVM KICK D3 VSS sg13_lv_nmos w=0.15u l=2u

* Cascode pull, VBPC into GS the same way, minimum length, because a long NMOS leaks ten
* times more at V_GS = 0 at ff, 70 C
xcpa VBPC KICK CPM VSS sg13_lv_nmos w=0.15u l=0.13u
xcpb CPM KICK GS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends madtrim_startup
