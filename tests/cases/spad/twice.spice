** two definitions of the SPAD model
.subckt spad_model anode event vss
Cj anode vss 150f m=1
.ends
.subckt spad_model anode event vss
Cj anode vss 160f m=1
.ends
