Design failures
===============

Each entry is a failure met while building the blocks and the loop, with its
cause and the fix that went in. Runs are ``signoff sim`` at the corner named,
on the schematic, unless the entry says otherwise.

Divider and buffers
-------------------

``cml_div2`` did not toggle
   nfet_01v8 at L = 0.15 um has a threshold of 0.75 to 0.84 V with body
   effect, so the latch's loop gain was 0.83 with 650 ohm loads. The clock,
   sense and latch pairs are now nfet_01v8_lvt with 1 k loads (latch gain about
   2), and the clock is AC-coupled and biased at 0.7 vdd.

A symmetric ``cml_div2`` stayed balanced
   The simulation sat in the latch's balanced state. Unequal wire estimates on
   the two outputs (6 and 8 fF) let it leave, as mismatch and noise do in
   silicon.

``cml_div2`` free-ran at ss once loaded by ``cml2cmos``
   It ran near 6 GHz, far above its 1.7 to 2.3 GHz output, and a weak clock
   could not pull it. A 50 fF MIM capacitor on each output brings the free
   running rate to 2.5 GHz at tt.

``cml2cmos`` did not reach the rails at ss
   At 2.3 GHz it swung only 1.2 to 1.75 V. The inverters grew to 1/2 um and
   1.5/3 um (0.21 mA).

The buffers' swing loop did not regulate
   pfet_01v8 at L = 0.5 um has a threshold near 0.96 V, which pulled the
   amplifier's mirror node to 0.56 V and starved its input pair. The mirror and
   second stage are pfet_01v8_lvt.

Buffer tails in triode
   With the inputs biased at 0.6 vdd the tail had 0.25 V and the replica no
   longer matched. The inputs are now biased at 0.7 vdd.

Divider bench took 6 CPU minutes
   Five kit flip-flops as loads doubled the run. Their clock pins are now
   5 fF each; the kit buffer stays on div64.

Divider post-processing rejected a valid run
   It waited 10 ns after the reset before counting, which left too few div64
   periods in a 330 ns run. Counting starts 2 ns after the reset.
