.subckt lna_esd PAD VDD VSS

* The kit's rated 2 kV diode pair, one leaf placed twice in lna: the primary at RF_IN
* ahead of CB, the secondary at G. Both kit subcircuits take their ports as (VDD, PAD,
* VSS) (sg13g2_esd.lib); in another order diodevss_2kv's substrate diode dsub_2kv would
* stand as the pin's VSS diode (review H1).
*
* By the kit's models (area 35, cj0, m, vj and rs a unit area):
* PAD to VDD: cj0 0.8716 fF x 35 = 30.5 fF; 21.7 fF at 1.2 V reverse (PAD at VSS), about
* 24 fF at 0.7 V reverse (PAD at G's bias); rs 289.6 / 35 = 8.27 ohm, so Q near 360 at
* 2.44 GHz at 21.7 fF. Breakdown 11.8 V.
XDVDD VDD PAD VSS diodevdd_2kv
* VSS to PAD: cj0 0.942 fF x 35 = 33.0 fF at 0 V, about 28 fF at 0.5 V reverse;
* rs 200 / 35 = 5.71 ohm, Q near 345. Breakdown 11.3 V.
XDVSS VDD PAD VSS diodevss_2kv
* Each kit subcircuit also holds a VSS-to-VDD substrate diode (dsub_2kv, area 225): two
* in parallel across the supply, reverse biased in normal use.

.ends lna_esd
