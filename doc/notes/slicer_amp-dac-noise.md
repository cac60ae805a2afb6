# slicer_amp: noise at the DAC's largest codes is over budget

At code 0 the input-referred noise is 0.148, 0.173 and 0.129 mV rms at typical, slow and fast, under the 0.2 mV budget. At code 31 it is 0.192, 0.218 and 0.170 mV. Two effects add up. A DAC leg whose bit is set sinks its current from one output, so its own noise reaches the output differentially, about 0.09 mV input-referred at full code. The same leg no longer flows through the pair, whose current falls by a quarter at code 31, so the gain drops from 2.06 to 1.78 at slow and the rest of the noise is referred through less gain.

Before the neutralization capacitors, when the full-code figure at slow was 0.224 mV, legs of 2 um by 2 um and 2 um by 4 um on a denser line of their own lowered it only to 0.215 and 0.212 mV, because the gain loss dominates and the longer legs fall into triode at the tail node in their off state, which cost 1 to 3 % of the gain at code 0. Feeding the off legs to both outputs equally would hold the gain, but its current would then pass the loads at every code and take the same headroom from the pair. The legs stay at the tail line's density. The FFE's worst offset over 20 seeds (38.6 mV) needs code 20 at slow, and with the amplifier's own worst offset added (47.9 mV) code 25. Hand runs at slow with 40 fF loads in place of the slicers gave 0.191 mV at code 20 and 0.200 mV at code 25, so the noise goes over budget only at codes beyond the worst offsets that the DAC was sized for.
