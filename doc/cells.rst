Cells and their ports
=====================

Every analog block is one hand-written SPICE subcircuit in ``spice/``, named
after the cell. The parents ``qvco``, ``divider`` and ``cobquad`` only place
leaves. Logic inputs are CMOS levels (0 or vdd). Every ``ib_*`` output of
``bias`` sources 25 uA from vdd into the receiving cell, which sinks it in a
diode-connected nfet of its own, so its ``ib`` pin sits between 0.4 and 1.3 V.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports, in order
     - Notes
   * - ``coil``
     - ``p n ct vss``
     - pi model, 1.6 nH between p and n, centre tap ct
   * - ``vco_tank``
     - ``vdd vss p n cp cn vtune ib``
     - cp and cn are the coupling inputs from the other tank
   * - ``vco_bank``
     - ``p n b0 b1 b2 b3 vdd vss``
     - band code, b3 the most significant bit, higher code lower frequency
   * - ``vco_trim``
     - ``ip in qp qn t0 t1 t2 t3 t4 t5 t6 t7 vdd vss``
     - I/Q trim code on both tanks, the inverse bits on Q; a higher code
       delays Q, about 0.33 deg a step at tt, the tanks matched between 127
       and 128
   * - ``qvco``
     - ``vdd vss vtune b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 t6 t7 ib_i ib_q ip in qp qn``
     - parent; the sign of the oscillator gain is the vco bench's to report
   * - ``phase_buf``
     - ``vdd vss inp inn outp outn ib vswing``
     - drives one serializer input pair
   * - ``tap_buf``
     - ``vdd vss inp inn outp outn ib vswing``
     - I tank to the sampler, Q tank to the divider
   * - ``cml_div2``
     - ``vdd vss clkp clkn outp outn ib``
     - CML master-slave divide-by-2
   * - ``cml2cmos``
     - ``vdd vss inp inn out``
     - rail-to-rail 2 GHz clock
   * - ``tspc_div2``
     - ``vdd vss clk rst q``
     - q toggles on each rising clk, rst high clears q
   * - ``divider``
     - ``vdd vss inp inn ib rst div8 div16 div32 div64``
     - parent; divN is the oscillator divided by N, CMOS
   * - ``ref_buf``
     - ``vdd vss in out``
     - squares the reference
   * - ``pulser``
     - ``vdd vss ref ib sample sample_b pump_en``
     - sample high tracks, its fall is the sampling instant; pump_en is an
       RC-timed pulse of about 1 ns, 1.3 ns after it
   * - ``sspd``
     - ``vdd vss inp inn sample sample_b pump_en gain0 gain1 en ib out``
     - out sources current while v(inp) > v(inn) was sampled; the one
       drawn cell (``layout/sspd.py``), simulated from its extraction
   * - ``lpf``
     - ``vdd vss vc vtune hold_low hold_mid hold_high vpre_low vpre_mid vpre_high``
     - pumps inject at vc, hold_* tie vc to a preset level
   * - ``pfd_dz``
     - ``vdd vss ref div div16 bypass guard clear up dn flag activity``
     - up and dn drive fll_cp
   * - ``fll_cp``
     - ``vdd vss up dn en ib out``
     - sources on up, sinks on dn; while dn is on, a floor near 0.34 to
       0.49 V (higher at cold) takes over the sink and lifts out below it
   * - ``bias``
     - ``vdd vss ib_vco_i ib_vco_q ib_phase_i ib_phase_q ib_tap_i ib_tap_q
       ib_div ib_sspd ib_pulser ib_fll ib_qed vswing vpre_low vpre_mid
       vpre_high``
     - vswing is the CML low level, vpre_* are 4/12, 5/12 and 7/12 of vdd (0.6, 0.75 and 1.05 V at 1.8 V)
   * - ``qed``
     - ``vdd vss ip in qp qn swap ib out``
     - swap exchanges I and Q at the Gilbert cell and inverts one
