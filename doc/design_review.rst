Design review
=============

The plan was reviewed before any design work, by hand calculation from the plan's numbers and the
kit's model parameters, and each finding below was then worked into the design. A second reading
of the plan added C1 to C4. "Pending" means the row's test is not built yet and the item stands in
``signoff/pending`` with its reason.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - Gate-bias noise of RB on CB passes the pair at first order, about 0.6 S in a 32 ns window
       against 0.04 S allowed, and transient simulation is silent about it.
     - blocker
     - NMOS and PMOS gates of each side linked by a MIM, so the baseband noise is common at both
       outputs and the CMFB removes it. The loads copy the pairs on the same gate biases, so
       bias noise is common too. The budget still finds 1.35 S (1/f of pairs and loads): open.
     - ``budget/budget.py`` (.noise of bias, squarer and loaded integrator, weighted by
       abs(T sinc(fT))^2); hand case in ``tests/test_noise.py``
   * - R2
     - A CMFB that drives the pairs' gates through RB and CB has a pole near 4 MHz inside the loop
       and about 1 to 5 degrees of phase margin.
     - blocker
     - The error amplifier drives two equal correction slices at the outputs.
     - ``cmfb`` bench at every corner (rows cmfb_pm, cmfb_vcm); ``startup`` bench
   * - R3
     - A one-sided correction absorbs the DAC's current on one output, so the trim range becomes
       one-sided.
     - blocker
     - Symmetric correction and a DAC centred on zero.
     - ``dac`` bench (zero crossing at code 31); symmetric search in the ``detect`` bench.
       Forced offsets of +-20 steps: pending (trim bench)
   * - R4
     - A plain diode bias at the wrong VDS leaves a pair-to-load imbalance larger than the trim
       range.
     - blocker
     - Replica bias of each pair at its own VDS and L, and loads that copy the opposite pair on
       the same gate bias, so a bias error is common mode at both outputs; cal_rail output.
       Nominal Vod offset 5 uV at tt.
     - ``detect`` prints the end code and cal_rail at every corner; ``sqgain`` prints the nominal
       offset
   * - R5
     - No single step size serves both detection and the offset_trim row.
     - blocker
     - Step sized for detection; offset_trim stays open through recorded attempts.
     - ``detect`` at every corner; trim bench pending; attempts in ``doc/design_notes.md``
   * - R6
     - The offset estimate's pair does not fit the power row.
     - major
     - Power, fT and area solved together in the error budget.
     - ``budget/budget.py``; ``power`` bench at tt
   * - R7
     - Offsets read through a saturating integrator come out too small.
     - major
     - Offsets from the squarer's DC output and DAC steps from DC code sweeps.
     - pending (trim bench)
   * - R8
     - A fixed threshold at 0.5 S fails at the fast corner.
     - major
     - Integrator degeneration in res_high_po like R1 and R2 of the squarer, threshold from the
       budget.
     - ``detect`` prints S and both margins at every corner
   * - R9
     - The reset time constant was budgeted at tt only.
     - major
     - Transmission-gate reset sized at ss, -40 C, 1.62 V and the skewed corners.
     - ``integ`` bench at every corner (int_reset), also from a railed output
   * - R10
     - The power row would leave out the controller.
     - major
     - Clock at 125 MHz; the power bench runs the synthesised controller as kit transistors.
     - ``power`` bench at tt
   * - R11
     - A half unit centres the residual by a quarter step only.
     - minor
     - One full fixed unit on out_n. It centres the DAC's range on code 31. It cannot centre the
       residual of the search, because it is also present during the search, so the residual
       after the search lies in [-1, 0) steps of the comparator's zero and the budget carries it.
     - ``dac`` bench; logic bench pending
   * - C1
     - With sigma of the offset before trim at 16 to 30 S and a +-9 S DAC range, most parts end
       the search at a rail.
     - blocker
     - Confirmed by the error budget, which gives sigma = 71 S at tt for the present pairs and
       loads (model). Not built yet: a coarse trim stage ahead of the 6-bit DAC.
     - ``budget/budget.py``; pending (trim bench, offset_trim)
   * - C2
     - The gate links cannot share noise slower than their own RC, and channel noise of the four
       squaring devices is missing from the budget.
     - major
     - The budget's .noise run includes every device, so channel noise is carried, and it
       prints sigma_n and the false-flag rate: 1.35 S and 39%, a listed miss.
     - ``budget/budget.py``
   * - C3
     - A part trimmed at one temperature drifts after warming, and nothing asks for a new search.
     - major
     - Not built yet: a run that trims at one temperature and detects at another.
     - pending
   * - C4
     - The search can start before the gate biases have settled after power-up.
     - major
     - The controller waits 80 frames (4.5 us) after rst_n before it searches, sized from the
       0.45 us settling of the first squarer's biases.
     - ``startup`` bench (common mode at every corner); a startup run with the search: pending
