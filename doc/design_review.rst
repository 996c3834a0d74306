Design review
=============

The plan of the integrator went through a design review before the design started, and each finding changed the plan. The table gives each finding in short, the fix that the design follows, and the test or sign-off run that covers it. Where that test does not exist yet, the row of ``signoff/pending`` that stands for it is named instead.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 1
     - The exponential weights were one power of (1 + k) short, so a noiseless conversion left about 66 uV rms of error.
     - Weights (1 + k)^(10 - m) derived from the recursion in code; OSR_eff = 248.7.
     - Pending ``model:loop:weights`` and ``model:loop:osr_eff``.
   * - 2
     - Full scale was the reference span, which overloads the quantizer in the exponential phase.
     - Full scale is 7.5 delta (0.844 V on SKY130), with overload reported by the loop model.
     - Pending ``model:loop:weights`` (the overload test belongs to the loop model) and ``sizing:equations:*``.
   * - 3
     - Cap-high MIM values and the input pair's gate capacitance at ss_hot stretch the exponential settling past 40 ns.
     - Settling sized at ss_hot with the kit's corner capacitance and the chosen devices.
     - Pending ``integrator_sky130:spec:settling`` and ``sizing:equations:*``. The hand point reaches gm = 1.10 mS at ss_hot against the 1.17 mS estimate (doc/hand_sizing.md).
   * - 4
     - The noise budget left out the OTA noise sampled in phi2.
     - Cs sized from kT/C and the sampled OTA noise; targets 95 dB and 92 dB.
     - Pending ``sizing:equations:*`` and ``model:loop:osr_eff``.
   * - 5
     - An offset sized at sigma = 3 mV fails the 40-sample 3-sigma row in most draws.
     - Design target sigma <= 2.4 mV.
     - The offset row of ``signoff run signoff/integrator_sky130.toml`` (40 samples, extracted OTA); the hand calculation in doc/hand_sizing.md. The 500-sample statistics are pending as ``bench:mc500``.
   * - 6
     - A tail fault planted in the netlist generator changes only the schematic, which SKY130 does not simulate.
     - The fault halves the tail width in the committed design point.
     - Pending ``fault:tail_half_width``.
   * - 7
     - Servos of 1e15 ohm cannot hold the operating point of the loop testbench.
     - Ideal sources through 1e12 H, attached by hierarchical name.
     - Pending ``integrator_sky130:spec:dc_gain`` (the loop testbench is not built). The OTA testbenches use the same inductor feedback.
   * - 8
     - With the cmfbc label on the OTA side of the cut, the CMFB fault is not caught.
     - Label and servo on the capacitor side, vbcm reset switch on the OTA side.
     - Pending ``fault:cmfb_open``.
   * - 9
     - Mid-rail switches and an output chopper at vcmo have almost no overdrive at ss_hot on SKY130.
     - Output chopper inside the OTA at the pair drains, low-threshold transmission gates at mid-rail, on-resistance reported at every corner.
     - ``weyr margins sky130`` reports the on-resistance and overdrive of every conducting chopper switch at every corner, in both chopper states, and fails above the budgets of design/system.toml (tests/test_margins.py). The mid-rail switches belong to the integrator: pending ``integrator_sky130:spec:settling`` and ``integrator_sky130:spec:phase_margin``.
   * - 10
     - A static trim array beside Ck cannot trim the growth factor.
     - A bipolar trim section of Ci, its range sized from the expected spread.
     - Pending ``trim:code`` and ``fault:k_cap_large``.
   * - 11
     - Shorting Ci in reset asks the PMOS tail node for more than vdd.
     - In reset the summing side of Ci goes to vcmi and the fb side to vcmo.
     - Pending ``integrator_sky130:spec:settling`` and ``integrator_sky130:spec:supply_current`` (their testbenches start from reset).
   * - 12
     - Unity DC feedback in the OTA testbenches puts the input common mode at vcmo and turns the pair off.
     - Feedback through an ideal level shift of vcmi - vcmo, and an operating-point check before any figure is printed.
     - The noise and offset testbenches print no figure unless the inputs sit at vcmi and the outputs at vcmo within 5 mV. ``tests/test_netlist.py`` runs both testbenches on the OTA and on a copy with the load gates tied to vss, where the figure must be withheld.
   * - 13
     - The load devices' flicker noise enters after the pair-drain chopper and stays in band.
     - A second chopper between the load drains and their cascodes.
     - The second chopper (xc2a to xc2d) is in the netlist and the layout, checked by ``tests/test_netlist.py`` and LVS. The in-band load noise with and without chopping belongs to the sizing report: pending ``sizing:equations:*``.
   * - 14
     - vcmo was moved the wrong way, which starves one side of the stack at ss_hot.
     - vcmo placed by balancing the stack; vcmi follows.
     - ``weyr margins sky130`` holds every device's vds - vdsat at every corner, with the outputs at vcmo and at vcmo +-0.2 V, against the floor of 25 mV (tests/test_margins.py). The hand point places vcmo = 0.72 V and vcmi = 0.47 V.

Second review
-------------

A second reading of the plan found four more cases. None of them can be simulated on the OTA alone, so each stands as a rule for the part that is not built yet and as a ``tests:`` row of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - #
     - Failing case
     - Rule for the part to be built
     - Status
   * - 1
     - An input centred on vcmi moves the summing nodes by Cs/Ci x (reference centre - input centre) every cycle until the PMOS pair turns off.
     - inp/inn and yp/yn are centred on (vrefp + vrefn)/2. Every clocked testbench drives them so, and checks the summing-node level after many cycles.
     - Not built yet: ``tests:input_common_mode``.
   * - 2
     - A swapped dac/dacb pair at Ck, or a chopper crossed the wrong way, passes every listed row.
     - A clocked testbench of the extracted integrator with unequal X, Y and DAC codes, exp low and high and both chopper states, which compares each output change with the loop recursion.
     - Not built yet: ``tests:charge_per_cycle``. On the OTA alone, ``weyr margins`` already runs both chopper states with the feedback sign of each state, so an OTA chopper wired the wrong way fails its operating-point check.
   * - 3
     - At a full scale of 7.5 delta, an OTA offset of 9 mV (0.08 delta) makes the exponential phase diverge.
     - The sizing uses a full scale of 7 delta, and the loop model is tested at full scale with offset, comparator and ratio errors.
     - Not built yet: ``tests:full_scale_margin``. A recursion of the loop equation (doc/second_review_case3.py) gives a largest \|U\| of 140 delta near X = 7.48 delta with the offset unchopped, 3.9 delta with the chopper toggling every cycle, and 1.16 delta at a full scale of 7 delta.
   * - 4
     - Nothing in the plan drives yp/yn, and Ck of 1.4 pF cannot be charged to U + X by a passive adder.
     - The integrator issue decides between an active adder with its own settling and power budget and sampling U and X inside the block, which lowers beta at ss_hot from 0.305 to about 0.234 and raises the gm target to about 1.6 mS.
     - Still open: ``tests:nc_path_drive``.
