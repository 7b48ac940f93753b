* Madtrim start-up: senses cascoded core current, kicks the mirror and pulls the cascode gate
.subckt madtrim_startup VDD VDDI VSS PD VBP VBPC GS G D3

* Sense: a mirror unit through a cascode unit into SNS, against three N1 fingers in series on G
* (I_C/6, all it draws once SNS is high); current that has not passed a cascode never reaches
* SNS, so clamped cascodes read as dead
xps SP VBP VDDI VDD sg13_lv_pmos w=2u l=10u ng=2
xpcs SNS VBPC SP VDD sg13_lv_pmos w=1u l=2u
xnsa SNS G NS1 VSS sg13_lv_nmos w=0.5u l=10u
xnsb NS1 G NS2 VSS sg13_lv_nmos w=0.5u l=10u
xnsc NS2 G VSS VSS sg13_lv_nmos w=0.5u l=10u
* Leaker holds SNS low while the core is dead and both sense devices are off
xnla SNS VSS NLM VSS sg13_lv_nmos w=0.15u l=0.13u
xnlb NLM VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* 75 fF MIM on SNS and on KICK, which slows the start-up loop below the core's own response
xcsns SNS VSS cap_cmim w=7u l=7u

* KICK = NOR(SNS, PD), from VDD so that PD holds it low while VDDI is off. xka is short,
* since its gate current flows into SNS while KICK is high.
xka KM SNS VDD VDD sg13_lv_pmos w=0.15u l=0.5u
xkb KICK PD KM VDD sg13_lv_pmos w=0.15u l=2u
xkc KICK SNS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xkd KICK PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xckick KICK VSS cap_cmim w=7u l=7u

* SNS reset to VSS in power-down, three minimum NMOS. While running RSM is held at VDDI, so the
* upper device sits at V_GS = -SNS; the holder lets go while KICK is high, so that no leakage
* lifts the SNS of a dead core
xrsa SNS PD RSM VSS sg13_lv_nmos w=0.15u l=0.13u
xrsb RSM PD RSL VSS sg13_lv_nmos w=0.15u l=0.13u
xrsc RSL PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xrsh RSM KICK VDDI VDD sg13_lv_pmos w=0.15u l=2u

* Kick: VBP into N3's drain D3, which turns the mirror on and lifts the self-cascode through
* the N3 follower. 0.15/20 um each: at 0.15/10 um a mirror unit peaked at 35 I_C on release
* from a long power-down at fast_hot, against the 600 fF that D3 carries, and VREF rose 63 mV
* over its final value. Off they sit at V_GS near -D3.
xkva VBP KICK KVM VSS sg13_lv_nmos w=0.15u l=20u
xkvb KVM KICK KBOT VSS sg13_lv_nmos w=0.15u l=20u
* PD opens the kick path at its D3 end: in power-down D3 is discharged while VBP is held at VDD,
* and the long kick devices alone leaked 0.3 nA at ff, 70 C. A PMOS there is off with its gate
* at VDD above both ends, and while running its channel sits at D3's level, so its gate draws
* little by tunnelling; at the VBP end a 0.15/2 um switch drew 20 pA from VBP
xkp D3 PD KBOT VDD sg13_lv_pmos w=1u l=0.5u

* Cascode pull, VBPC into GS the same way, minimum length, because a long NMOS leaks ten
* times more at V_GS = 0 at ff, 70 C
xcpa VBPC KICK CPM VSS sg13_lv_nmos w=0.15u l=0.13u
xcpb CPM KICK GS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends madtrim_startup
