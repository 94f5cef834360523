# CML cell starved at the slow corner

The first div23_cml biased its AC-coupled clock gates at 0.70 V and drew a 0.3 V swing from 750 ohm loads. A single cell driven at 3.6 GHz with 0.3 V peak a side, alone on its own bench at the slow corner (ss, 125 C), gave only 30 mV at its outputs and did not divide. The clock pair needed most of the gate bias to carry 0.4 mA when hot, which left the tail mirror at 0.07 to 0.13 V, deep in triode.

The clock gates now sit near 0.9 V, the clock switches are 6 um wide and the loads are 1 kohm for a 0.4 V swing. The same bench divides by 3 and by 2 at the slow corner (3.6 GHz) and at the fast corner (4.1 GHz), with the tail node above 0.17 V.
