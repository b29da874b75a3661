* 10 uA reference with 10 Mohm, returned to its own node
* The return is never VDD or VDIG, so the reference's current is not counted as supply current.
viref_ret iref_ret 0 3.3
iiref iref_ret iref 10u
riref iref_ret iref 10meg
* estimate: route and mirror gates
ciref iref 0 1p
