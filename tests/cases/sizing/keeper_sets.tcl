# Measured sets for the keeper's decision, in the form keeper::measure
# returns: corner, then each printed value in A.

# Two sets that differ only in which corner leaks most.
set leakage {
    sf_worst {
        sf_hot_low {pd_off 9.0e-10 pd_on 1.2e-4 bus_15 1.35e-8 k0_hold 5.0e-7 k0_fight 1.4e-6}
        ff_hot {pd_off 5.0e-10 pd_on 1.2e-4 bus_15 0.75e-8 k0_hold 5.0e-7 k0_fight 1.4e-6}
    }
    ff_worst {
        sf_hot_low {pd_off 5.0e-10 pd_on 1.2e-4 bus_15 0.75e-8 k0_hold 5.0e-7 k0_fight 1.4e-6}
        ff_hot {pd_off 9.0e-10 pd_on 1.2e-4 bus_15 1.35e-8 k0_hold 5.0e-7 k0_fight 1.4e-6}
    }
}

# One corner, one keeper: 16 pull-downs leak 16 nA and one pull-down sinks
# 100 uA, so the hold bound sits at 160 nA and the fight bound at 20 uA.
set bounds {
    hold_below {hot {pd_off 1e-9 pd_on 1e-4 bus_15 1.5e-8 k0_hold 1.5984e-7 k0_fight 1e-5}}
    hold_above {hot {pd_off 1e-9 pd_on 1e-4 bus_15 1.5e-8 k0_hold 1.6016e-7 k0_fight 1e-5}}
    fight_above {hot {pd_off 1e-9 pd_on 1e-4 bus_15 1.5e-8 k0_hold 1e-6 k0_fight 2.002e-5}}
    fight_below {hot {pd_off 1e-9 pd_on 1e-4 bus_15 1.5e-8 k0_hold 1e-6 k0_fight 1.998e-5}}
}

# Two keepers at two corners: k0 has room only against the hold bound, k1
# against both, so k1 leaves the larger factor of room.
set balance {
    cold {pd_off 1e-12 pd_on 1e-4 bus_15 1.5e-11 k0_hold 3e-7 k0_fight 1.9e-5 k1_hold 1e-7 k1_fight 5e-6}
    hot {pd_off 1e-10 pd_on 1e-4 bus_15 1.5e-9 k0_hold 1.6e-7 k0_fight 1e-5 k1_hold 3.2e-8 k1_fight 2e-6}
}
