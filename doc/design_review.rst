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
     - ``tests/test_model.py``: ``test_osr_eff_against_plan`` (256, 3.0 and 248.7), ``test_ideal_error_is_last_residue`` (0.26 uV rms over 2001 DC inputs, equal to the last residue) and ``test_weights_one_power_short_fail`` (the old weights leave more than 1 uV). doc/loop_model.md holds the table.
   * - 2
     - Full scale was the reference span, which overloads the quantizer in the exponential phase.
     - Full scale is set per kit by the loop model below 7.5 delta (third review, finding 15), with overload reported.
     - ``tests/test_model.py``: ``test_overload_threshold`` (8.5 delta at the quantizer), ``test_ideal_overload_edge`` (inputs just above 7.5 delta overload, inputs just inside do not) and ``test_full_scale_holds_offsets``. ``weyr size`` sizes Cs on the full-scale sine of each kit's full scale from the loop model (doc/sizing_KIT.md).
   * - 3
     - Cap-high MIM values and the input pair's gate capacitance at ss_hot stretch the exponential settling past 40 ns.
     - Settling sized at ss_hot with the kit's corner capacitance and the chosen devices.
     - ``weyr size`` sizes the pair at ss_hot with the cap-high MIM values and the pair's own Cgg (doc/sizing_sky130.md). ``tests/test_size.py``: ``test_settling_gm_by_hand``, ``test_exponential_network_by_hand`` (Ci in place of Cia is caught) and ``test_network_scales_with_the_mim_corner`` (a swapped corner is caught). The settle row on the SKY130 integrator's schematic gives 37.7 ns at ss_hot (signoff run, 2026-12-20), and 41.2 ns with the RC-extracted OTA in its place (doc/integrator.md).
   * - 4
     - The noise budget left out the OTA noise sampled in phi2.
     - Cs sized from kT/C and the sampled OTA noise; targets 95 dB and 92 dB.
     - ``tests/test_model.py::test_thermal_noise_by_hand`` holds both terms against a hand calculation and the noise of 20000 simulated conversions against their sum over OSR_eff, within 5%. ``weyr size`` sets Cs from both terms with the loop model's OSR_eff and full scale, and lowers it where the pair cannot settle the exponential phase within the supply limit (doc/sizing_KIT.md). ``tests/test_size.py``: ``test_noise_per_cycle_by_hand``, ``test_snr_by_hand`` and ``test_needed_cs_meets_the_target``.
   * - 5
     - An offset sized at sigma = 3 mV fails the 40-sample 3-sigma row in most draws.
     - Design target sigma <= 2.4 mV.
     - The offset row of ``signoff run signoff/integrator_sky130.toml`` (40 samples, extracted OTA); the hand calculation in doc/hand_sizing.md. ``make mc500`` ran the offset testbench with 500 fixed-seed samples on each kit (doc/offset_mc500.md, 2026-12-20): sigma 1.115 mV on the extracted SKY130 OTA and 0.901 mV on the SG13G2 schematic, mean +- 3 sigma within -2.64 to 4.05 mV and -2.74 to 2.67 mV, and no sample outside +-9 mV. Its first 40 samples give the offset row's figure of the same day's ``signoff run`` to the last printed digit, which checks the statistics. ``tests/test_mc500.py`` holds them to a hand calculation.
   * - 6
     - A tail fault planted in the netlist generator changes only the schematic, which SKY130 does not simulate.
     - The fault halves the tail width in the committed design point.
     - The ``tail_half_width`` fault of both configurations (tests/faults/tail_half_width.patch halves the tail width in both committed design points, and the build remakes netlist and layout). On SKY130 ``signoff run signoff/integrator_sky130.toml`` catches it by the settle row on the integrator's schematic (101 ns at ss_hot against 40 ns). On SG13G2 the settle row already fails without it, so the fault stays pending as ``integrator_sg13g2:faults:tail_half_width``. One settle transient at ss_hot was timed on the schematic and with the RC-extracted OTA (doc/signoff_runs.md).
   * - 7
     - Servos of 1e15 ohm cannot hold the operating point of the loop testbench.
     - Ideal sources through 1e12 H, attached by hierarchical name.
     - The loop testbench attaches its servos through 1e12 H to xdut.sump, xdut.sumn and xdut.cmfbc (and to the trim's floating bridge nodes), and prints no figure unless the output common mode lies within 10 mV of vcmo, the summing nodes at vcmi and the differential output at its target. ``tests/test_integrator.py``: ``test_loop_prints_every_figure_after_its_op_check`` and ``test_loop_withholds_its_figures_without_the_cmfb_servo`` (a copy without the servo on cmfbc prints nothing). The loop probe was compared once with the time constant of the settle transient (doc/integrator.md).
   * - 8
     - With the cmfbc label on the OTA side of the cut, the CMFB fault is not caught.
     - Label and servo on the capacitor side, vbcm reset switch on the OTA side.
     - Pending ``fault:cmfb_open``.
   * - 9
     - Mid-rail switches and an output chopper at vcmo have almost no overdrive at ss_hot on SKY130.
     - Output chopper inside the OTA at the pair drains, low-threshold transmission gates at mid-rail, on-resistance reported at every corner.
     - ``weyr margins sky130`` reports the on-resistance and overdrive of every conducting chopper switch at every corner, in both chopper states, and fails above the budgets of design/system.toml (tests/test_margins.py). The integrator's mid-rail switches are transmission gates of nfet_01v8_lvt and pfet_01v8_lvt (design/system.toml), judged by the settle and phase_margin rows at ss_hot on the integrator's schematic (doc/integrator.md). The on-resistance of every switch role of the network at every corner, from an ngspice operating point of its unit, is in the sizing report of each kit, and ``weyr size`` takes as many units as the role's time constant asks (doc/sizing.md, section Switches).
   * - 10
     - A static trim array beside Ck cannot trim the growth factor.
     - A bipolar trim section of Ci, its range sized from the expected spread.
     - Pending ``trim:code`` and ``fault:k_cap_large``.
   * - 11
     - Shorting Ci in reset asks the PMOS tail node for more than vdd.
     - In reset the summing side of Ci goes to vcmi and the fb side to vcmo.
     - The reset switches tie sump and sumn to vcmi and fbp and fbn to vcmo, and hold cmfbc at vbcm, in phi1 of a conversion's first cycle. The cycle testbench's overload configuration judges U after that reset from a clipped output by the row ``cycle_reset_u`` at 1 mV (finding 21).
   * - 12
     - Unity DC feedback in the OTA testbenches puts the input common mode at vcmo and turns the pair off.
     - Feedback through an ideal level shift of vcmi - vcmo, and an operating-point check before any figure is printed.
     - The noise and offset testbenches print no figure unless the inputs sit at vcmi and the outputs at vcmo within 5 mV. ``tests/test_netlist.py`` runs both testbenches on the OTA and on a copy with the load gates tied to vss, where the figure must be withheld.
   * - 13
     - The load devices' flicker noise enters after the pair-drain chopper and stays in band.
     - A second chopper between the load drains and their cascodes.
     - The second chopper (xc2a to xc2d) is in the netlist and the layout, checked by ``tests/test_netlist.py`` and LVS. The sizing report gives the in-band noise of the loads with and without the load chopper (doc/sizing_KIT.md), and ``tests/test_size.py::test_load_noise_by_hand`` holds it against a hand calculation.
   * - 14
     - vcmo was moved the wrong way, which starves one side of the stack at ss_hot.
     - vcmo placed by balancing the stack; vcmi follows.
     - ``weyr margins sky130`` holds every device's vds - vdsat at every corner, with the outputs at vcmo and at vcmo +-0.2 V, against the floor of 25 mV (tests/test_margins.py). The hand point places vcmo = 0.72 V and vcmi = 0.47 V.

Second review
-------------

A second reading of the plan found four more cases. None of them can be simulated on the OTA alone, so each stood as a rule for the part that was not built yet and as a ``tests:`` row of ``signoff/pending``. The cycle testbench of the integrator (doc/integrator.md, section Cycle testbench) now covers cases 1, 2 and 4.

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
     - The cycle testbench drives inp and inn centred on (vrefp + vrefn)/2 and prints the largest deviation of the summing nodes' common mode from vcmi at the end of every phase (``sum_cm_mv``), judged by the project's row ``sum_cm`` at every corner. One run centred on vcmi, recorded in doc/integrator.md, shows how far the summing nodes move when the input is centred wrongly. The row misses on both kits for another reason (the common-mode dip after reset, doc/integrator.md) and stays pending with its figures.
   * - 2
     - A swapped dac/dacb pair at Ck, or a chopper crossed the wrong way, passes every listed row.
     - A clocked testbench of the extracted integrator with unequal X, Y and DAC codes, exp low and high and both chopper states, which compares each output change with the loop recursion.
     - The cycle testbench runs the integrator from reset over twelve cycles of unequal inputs and DAC codes from the loop model (full scale, codes from -7 to 8, three exponential cycles, both chopper states) and compares every output step with one cycle of the loop model from the output that the last phi2 held (``cycle_error_pct``, the project's row ``cycle_error`` at 2% of delta). The faults ``dac_swapped`` and ``input_chopper_crossed`` of the SKY130 configuration plant a swapped dac/dacb pair at the Cs switches and a crossed input chopper, and ``signoff run`` catches both. ``tests/test_cycle.py`` holds the comparison to three cycles worked by hand. On the OTA alone, ``weyr margins`` already runs both chopper states with the feedback sign of each state, so an OTA chopper wired the wrong way fails its operating-point check.
   * - 3
     - At a full scale of 7.5 delta, an OTA offset of 9 mV (0.08 delta) makes the exponential phase diverge.
     - The sizing uses a full scale of 7 delta, and the loop model is tested at full scale with offset, comparator and ratio errors.
     - ``tests/test_model.py::test_full_scale_holds_offsets``: each kit's full scale takes 9 mV of OTA offset and delta/4 of comparator offset without overload, and a quarter delta more overloads. The full scale is 7 delta on SKY130 and 6.75 delta on SG13G2 (doc/loop_model.md). An earlier recursion of the loop equation alone (doc/second_review_case3.py) gave a largest \|U\| of 140 delta near X = 7.48 delta with the offset unchopped.
   * - 4
     - Nothing in the plan drives yp/yn, and Ck of 1.4 pF cannot be charged to U + X by a passive adder.
     - The integrator issue decides between an active adder with its own settling and power budget and sampling U and X inside the block, which lowers beta at ss_hot from 0.305 to about 0.234 and raises the gm target to about 1.6 mS.
     - The plan now forms the NC term in charge with a split Ci, so no yp/yn is driven. The loop model computes that network (``test_exponential_cycle_by_hand``), and the exponential cycles of the cycle testbench compare the circuit's charge per cycle with it. It showed that Ck had to be sampled like Cs, its fb side let go after its summing side (doc/integrator.md).

Third review
------------

The changed plan was read again with the charge equations of each phase. The loop model of doc/loop_model.md now covers the first two findings, and the others belong to parts that are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 15
     - The OTA offset enters an exponential cycle as (Cs + Ck)/Cia times the offset, three times and not twice, and seven times after a chopper toggle, which overloads SG13G2 near 7 delta.
     - The chopper holds its last linear state through the exponential phase, and full scale is set per kit by the loop model with the offset terms from the charge equations.
     - ``tests/test_model.py``: ``test_exponential_cycle_by_hand`` and ``test_exponential_cycle_with_chopper_toggle`` (one cycle against a hand calculation with unequal capacitors), ``test_conversion_offset_by_hand`` (the conversion offset of a held 9 mV), ``test_full_scale_holds_offsets`` and ``test_full_scale_per_kit``. The cycle testbench's offset configuration puts a 9 mV source in series with the OTA's input inp and holds the chopper, and every output step, the exponential ones with (Cs + Ck)/Cia times the offset, is compared with the loop model's (doc/integrator.md). The same testbench with the chopper toggling found that the model counted the input pair's gates on the summing node, where they add to the step of a toggle. They lie beyond the input chopper, which carries their charge across, and the model now keeps them there (``test_capacitance_beyond_the_chopper_travels_with_it``, doc/loop_model.md).
   * - 16
     - Only g_U = (Cia + Ck)/Cia sets the normalised weights, so a rule on both g_U and g_X rejects a trimmable Ck error.
     - Trim and calibration act on g_U alone; g_X is reported for the overload margin.
     - ``tests/test_model.py::test_weights_follow_capacitor_ratios`` (Cs 5% off leaves the weights unchanged, Ck 5% large changes them). The trim check is pending as ``trim:code`` and ``fault:k_cap_large``.
   * - 17
     - A trim built from units of the Cs array steps Cia by 12.5%.
     - The trim is built from its own sub-unit elements, with step and range in percent of Cia.
     - ``weyr size`` gives the range and step in percent of Cia with the reason for the range, and the elements that build it: a binary array of the kit's smallest MIM square behind a bridge of whole elements (doc/sizing_KIT.md). ``tests/test_size.py``: ``test_trim_by_hand`` and ``test_trim_elements_by_hand``. The trim check is pending as ``trim:code``.
   * - 18
     - An input common-mode error shifts the summing nodes by about the same amount.
     - The port table states an input common-mode tolerance, and the cycle testbench prints the summing-node deviation.
     - ``weyr size`` states the tolerance from the input pair's common-mode room at the worst corner (doc/sizing_KIT.md), and ``tests/test_size.py::test_input_tolerance_is_the_least_room`` holds it to the least room, and ``test_input_direction_toward_the_least_room`` the direction of the input's common mode that uses it. The cycle testbench's common-mode configuration runs the sequence with the input's common mode moved by that tolerance toward the least room and prints ``sum_cm_mv``. On SG13G2 the sizing finds no room, so that configuration stays centred.

Fourth review
-------------

Runs of edited copies of the design points showed vbcm 22 to 34 mV from the gate that the loads need, the outputs' common mode 0.1 V (SKY130) to 0.3 V (SG13G2) from vcmo after reset, and 48 to 54 dB from the SG13G2 telescopic stage. The plan now takes vbcm from a replica of the load's own finger, chooses Cc and Cr against the gate divider, sizes the reset switches, boosts the SG13G2 cascodes and gives the tables a width axis. Findings 19 to 21 belong to parts that are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 19
     - The boosters of the SG13G2 OTA had no line in the supply, load or settling budgets.
     - Boosters sized by ``weyr size``, with their current, capacitance and bandwidth in the budgets.
     - Not built yet; the SG13G2 rows stay pending (``integrator_sg13g2:spec:dc_gain*``, ``settling*``).
   * - 20
     - Neither the sizing nor the prediction knew the boosters.
     - Boosters in the point and the boosted gain in ``weyr predict``.
     - Not built yet, as finding 19.
   * - 21
     - Reset was sized and tested only from a quiet start, with two cycles of it.
     - Reset switches sized by the larger of the IR and the time-constant rule; one phase of reset, from an overloaded start.
     - ``weyr size`` sizes the summing-node and fb reset switches together against the time that takes U from the supply to 1 mV within phi1, from a model that counts Cp, the fb node's load, Ck behind its switches and the OTA's gm, and applies the drop rule with the gap's three-sigma current where the stack leaves an allowance (doc/sizing.md, section Switches). Every testbench resets in phi1 of the first cycle only, and the cycle testbench's overload configuration clips U and resets it, judged by ``cycle_reset_u`` at 1 mV: 0.062 mV on SKY130 and 0.064 mV on SG13G2 at ss_hot (``signoff run`` of 2026-12-21, doc/integrator.md). ``tests/test_switches.py`` holds the rules against hand calculations. The time-constant rule alone binds on both kits, and the model ran 14 to 18% faster than the testbench, which ``reset_fraction`` covers.
   * - 22
     - The replica's random gap, multiplied by 1 + Cgate/(Cc + Cr), leaves a three-sigma die 35 to 70 mV off after reset.
     - The sizing adds three sigma of the random gap and chooses the replica and Cc + Cr against an allowance from the output sides' room.
     - ``weyr size`` reports the gap at every corner, the random gap and the divider, and picks the fewest CMFB units within the allowance (doc/sizing.md, section CMFB reference). ``tests/test_size.py``: ``test_gap_and_divider_by_hand``, ``test_random_gap_by_hand`` and ``test_fewest_cmfb_units_within_the_allowance``. On SKY130 no count within the cap meets the allowance (three sigma gives about 90 mV against 16.7 mV), which the sizing reports as a miss, and the fewest units are kept for the settling row. The out_cm row of the settle testbench holds the nominal figure at every corner, and a 40-sample run at tt records the spread (doc/integrator.md).
   * - 23
     - The tables held one width, and the SKY130 threshold depends on the finger width.
     - The SKY130 tables hold each device at the finger widths that the design draws, and every lookup uses its device's own finger.
     - ``tests/test_tables.py`` compares lookups at two widths with one-device decks (doc/gmid.md). ``weyr predict sky130`` now lies within 20% (doc/sizing.md).

Found in design
---------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - #
     - Failing case
     - Fix
     - Covered by
   * -
     - The SKY130 OTA's bias closes on itself, and a supply ramp from 0 V left it without tail current.
     - Start-up device xbsu from the replica's source into vbcm, gated by vbpc, off once biased.
     - Row startup, fault startup_removed, ``weyr margins``.
   * -
     - At 1.62 V and -40 C the SKY130 tail had no headroom, and steps did not settle within phi2.
     - Rooms placed over the supply and temperature crossings from the diodes' own voltages.
     - Row settle_low_cold, ``weyr margins`` at every crossing.
   * -
     - Predicted GBW 21 to 45% above the OTA's in the integrator, leaving out the network, the kit's MIM growth and the tail's real current.
     - Both in the prediction; compared with the loop testbench at every corner.
     - ``tests/test_predict.py``, RC-extracted OTA.
   * -
     - The trim's step and range were given at drawn area, and cycle_error as met, which the RC-extracted OTA fails.
     - Step, range and shortfall from the kit's model; the extracted OTA's miss stated.
     - ``tests/test_size.py``, signoff/pending.
   * -
     - The RC-extracted SKY130 OTA gave 59.6 dB at ss_hot, and no row held the extracted gain.
     - Pair cascode 1.25 um, pcas diode 1.13 um; the sizing keeps 0.8 dB for the layout.
     - Row dc_gain_rc, ``weyr loop``.

Fault draws
-----------

A random fault draw at review halved the width of the input pair, which survived every row of the OTA (10.9 nV/rtHz of noise, 3 sigma of offset 5.4 mV). The same change was run once against the settle row on a copy of the project whose SKY130 design point had the pair at 5 um per finger in place of 10 um (``signoff sim signoff/integrator_sky130.toml settle --schematic``, 2026-12-20). The exponential configuration settled in 43.2 ns at ss_hot against the limit of 40 ns, so the settle row catches it on the integrator's schematic. The other corners stayed within the limit (26.5 ns at tt), and the run was not repeated on SG13G2, whose settle row fails without the change.

A second draw on the SKY130 integrator left three survivors. Each was run once through the cycle testbench at every corner on a copy of the project with its edit in the integrator's template (``signoff sim signoff/integrator_sky130.toml cycle --schematic``, 2026-12-20). Without any edit the same run gives cycle_error_pct from 0.26% to 0.95% of delta and sum_cm_mv from 97 to 131 mV.

.. list-table::
   :header-rows: 1
   :widths: 18 34 24 24

   * - Survivor
     - Edit
     - Cycle testbench
     - Status
   * - sample_phase
     - Cs unit 0 of the p side sampled on phi2d/phi2db instead of phi1d/phi1db
     - cycle_error_pct 51.2% to 66.1% of delta
     - caught by the row cycle_error (limit 2%)
   * - trim_bit_order
     - trim3 and trim0 swapped in the trim section of both sides
     - cycle_error_pct 1.00% to 1.85% of delta, at the testbench's trim code 5, which the swap turns into 12
     - not caught, pending as ``tests:fault_draw_trim_bit_order``
   * - cmfb_refresh_swap
     - Cr charged to vbcm on the fb side and to vcmo on the gate side
     - cycle_error_pct 0.33% to 1.71%, sum_cm_mv 36 to 101 mV
     - not judged, because sum_cm misses without it; pending as ``tests:fault_draw_cmfb_refresh_swap``
