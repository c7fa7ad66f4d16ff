# Bank switch oxide stress near the limit

The first bench run read 1.28 V of oxide stress at tt, which would exceed 1.3 V at ff (1.26 V supply). The rail-to-rail devices of the bank already see the full supply, so only about 40 mV is left for ripple. The tank common mode at twice the oscillation frequency coupled through the bank capacitors onto the switch nodes, which had only 20 kohm to ground when on, and through the switch gate capacitance onto the weakly driven gate and bias nets.

Each switch node now has a small NMOS pull-down, one eighth of the switch, that holds it at ground when the bit is on. The gate nets get 600 fF and the bias nets 100 fF of decoupling, and the gate drivers were widened. Stress is read once the kick start has settled, because the first nanosecond after the imbalanced initial condition is not an operating state. The worst case is now 1.28 V at ff, on the on-state LSB switch.
