# DC solve of the core failed hot with npn self-heating on

The operating point of the core at ff, 125 C and 3.6 V failed with "the temperature limiting function received NaN" and a failed transient operating point. The npn13G2 card has self-heating on by default, and its thermal node made the Newton iteration diverge hot. At 2 uA per unit the heating is below 0.02 K, so we set selft=0 on every npn of the stacks. The same run then converged at all three corners and over the full temperature sweep.
