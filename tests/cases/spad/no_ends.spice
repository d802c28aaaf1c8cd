** SPAD model cut off before .ends
.subckt spad_model anode event vss
*.PININFO anode:B event:I vss:B
Cj anode vss 150f m=1
Bav vss anode I = min(max(v(st), 0), 1)*max(1.0 - v(anode), 0)/2000 m=1
