** a file that defines some other subcircuit
.subckt photodiode anode cathode
Cj anode cathode 150f m=1
.ends
