* IREF on every bench: the radio's 10 uA reference, a current source with 10 Mohm across it, returned
* to its own reference node (never VDD or VDIG, so its current is not the IP's supply current), with
* 1 pF on the pin for the route across the radio and the mirror gates.
viref_ret iref_ret 0 3.3
iiref iref_ret iref 10u
riref iref_ret iref 10meg
ciref iref 0 1p
