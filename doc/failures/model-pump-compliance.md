# Pump drove vtune below the rail in the model

The first search at 25 °C with the typical parameters stopped on the model's range assertion with vtune at -1.2 mV. Code 12 was being tried, so the pump held DN for several microseconds with vtune near its lower limit.

The model stopped the pump by taking back the charge that carried cp_out past its compliance limit (0.1 V from either rail), but only at the end of each integration step of up to 1.25 ns. In that time 600 µA moves cp_out by about 0.27 V, and vtune followed it below zero through R3 before the correction. The correction also added charge when cp_out was already below the limit, which the pump never does.

The model now takes steps of at most 50 ps while a pump current flows and takes back no more than the pump's own charge in that step. The search then ends on code 8 at 0.737 V and vtune stays at or above 0.1 V during the trials.
