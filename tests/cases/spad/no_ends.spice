** SPAD model cut off before .ends
.subckt spad_model anode event vss
*.PININFO anode:B event:I vss:B
Cj anode vss {cj} m=1
Bav vss anode I = min(max(v(st), 0), 1)*max({vov} - v(anode), 0)/{rav} m=1
