.subckt spad_model anode event vss vov=1.0
cjunction anode vss 150f

* avalanche state, set by an event below vov - 0.1, held above 20 uA
bstate vss state i = (1 - (1 - sigmoid(v(event) - 0.5, 0.02)*sigmoid(vov - 0.1 - v(anode), 5e-3))
+ *(1 - sigmoid(v(state) - 0.5, 0.02)*sigmoid((vov - v(anode))/2e3 - 20e-6, 1e-6)) - v(state))*1e-4
cstate state vss 10f

bavalanche vss anode i = min(max(v(state), 0), 1)*max(vov - v(anode), 0)/2e3

.func sigmoid(x, width) {1/(1 + exp(-min(max(x/width, -40), 40)))}
.ends
