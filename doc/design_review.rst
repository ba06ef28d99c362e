Design review
=============

The plan was reviewed before any circuit was drawn, by reading the requirements, the plan and the
locked limits and working concrete cases through them by hand. The findings below are kept with the
fix that the design took and the run that covers each. R1 to R12 came from the first review and
R13 to R16 from a second one. A case marked "not built yet" stands in ``signoff/pending`` under the
part that will carry the fix.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - The whole-macro pattern run, about 2,000 transistors over 150 cycles, would exceed a
       30-minute run limit at every corner, and CI would total about 370 CPU minutes.
     - March and checkerboard run as two ngspice processes side by side; retention uses a
       held-SN ladder and two short direct holds; every bench's ``minutes`` is 1.5 times its
       measured CPU time. The benches also parse the kit in ngspice's HSPICE mode and use KLU
       (150 s to 7 s of parsing, 32 s to 12 s a cycle for the macro).
     - README bench table (CPU per bench at one corner); CI wall time of ``.ci/run``.
   * - R2
     - high
     - REFBL carries 16 sense inputs and RBL one, so a half-current replica falls at about an
       eighth of a stored 1's rate and a stored 0 takes about 11 ns to show 60 mV.
     - Every RBL carries one ``sa_load`` instance with ``copies=15`` and a wire run that mirrors
       REFBL's, so both inputs see 16 sense inputs.
     - ``access`` prints ``fall_ratio`` (REFBL's fall rate over a stored 1's) at every corner and
       both temperatures.
   * - R3
     - high
     - Each StrongARM tail kicks its inputs as SAE fires; REFBL takes sixteen kicks and RBL one,
       about 58 mV against a stored 1.
     - A matched pfet isolation pair in every ``sense_amp``, opened by ISO before SAE.
     - ``patterns`` with all 16 amplifiers live, reading all-ones rows at every corner.
   * - R4
     - medium
     - The core's load model of a sense input was a gate over a channel tied low (6 to 9 fF)
       where a live input sits near threshold, and the core left out REFBL's run across 16
       pitches.
     - ``sa_load`` is the live front end (isolation pfet, gate boost, input nfet, reset pfet,
       tail off); its input capacitance is within 3.3% of a live input at tt, ss and ff. The
       core carries the 16-pitch run.
     - ``typ`` (macro) and ``access`` (core) both print ``refbl_fall_mv_ns`` at tt.
   * - R5
     - high
     - A replica gate tied to VDD sees VDD while a stored 1 sits a threshold lower, so
       I_ref/I_1 moves several times over corners.
     - ``gc3t_ref`` is the data cell's write nfet and storage gate, rewritten in every write
       phase; its storage gate is 2.2 times longer for about 0.45 of the current.
     - ``access`` prints ``i_ratio`` at every corner and temperature.
   * - R6
     - high
     - At fs, 1.62 V, 0 C a written 1 through a minimum write nfet sits at the storage
       threshold, so the read current collapses.
     - Low-Vt storage gate, standard-Vt long write nfet.
     - ``make tables`` prints the stored-1 overdrive at fs, 1.62 V, 0 C (0.40 V against 0.2 V in the .ci/run at ed22303).
   * - R7
     - high
     - 8 mV and 9 mV in quadrature exceed 12 mV, and a minimum write nfet alone gives 14 mV at
       the sense input.
     - Latch under 5 mV (4 um2 input pair), cell with replica under 8 mV; the offset bench
       writes the cell through its own write nfet; matched devices are separate instances.
     - ``offset`` (30 samples at tt, sigma).
   * - R8
     - medium
     - Inputs launched on a clock edge can race the wordline gates and the write latch.
     - Every input holds t_h = 1.5 ns after its edge; the write latch closes on the rising edge.
     - ``typ`` and ``patterns`` switch every input exactly t_h after its edge, through a kit
       standard-cell driver.
   * - R9
     - high
     - A strobe chain cut to one stage and a pointer that wraps at 15 fail nothing at nominal.
     - Faults chosen to fail with certainty: replica stack at data size, swapped sense inputs,
       misplaced precharge in the layout, pointer wrap with a refresh-age assertion.
     - Not built yet (``signoff/pending``).
   * - R10
     - medium
     - With one ripple phase the worst write and the worst read are never combined.
     - The march puts a collapse edge 2 ns into every read phase; the checkerboard and the
       retention writes close in the collapsed half; retention moves the ripple 25 ns after
       the write.
     - ``patterns`` and ``retention``.
   * - R11
     - medium
     - A ladder that watches SN drift over a few cycles resolves nothing under ripple.
     - SN is held by a source referred to VSS; the mean current over whole ripple periods,
       the capacitance from a 10 mV charge step, and the integral of C dV / I.
     - ``retention`` prints the direct droop against the ladder's prediction.
   * - R12
     - high
     - The kit's sf and fs sections are the reverse of their comment, so the first corners never
       put the slow nfet at low supply and cold, nor the fast nfet at high supply and hot.
     - fs at 1.62 V, 0 C and sf at 1.98 V, 70 C in the locked limits.
     - ``make tables`` prints each corner's nfet threshold at one bias (fs 64 mV above tt at
       L = 0.15 um, sf 64 mV below).
   * - R13
     - high
     - No pattern wrote back a stored 0 with WB set; a write-back mux wired to D would have
       passed every row while losing the tile at each refresh.
     - The checkerboard run refreshes every row with WB set while D carries the inverse data,
       for the checkerboard and for its inverse, and reads each row back.
     - ``patterns`` (checker run) at every corner under ripple.
   * - R14
     - high
     - The model agreement rows computed the model's figure from the same parameters as the
       transistor figure, so they compared the transistors with themselves.
     - The model must run in Icarus with parameters from leaf-block runs and be compared with
       core runs that supply none of them.
     - Not built yet (``model`` in ``signoff/pending``).
   * - R15
     - high
     - Retention and margin, bound on the extracted core, could be signed off on the schematic
       while the analog configuration checked access alone.
     - The retention and access benches must load the extracted core once it is drawn and
       refuse the schematic; until then both rows are measured on the schematic and say so.
     - Not built yet (``phomap_core_configuration`` in ``signoff/pending``).
   * - R16
     - high
     - A refresh in the cycle after a user read replaces Q before a stalled user takes it.
     - The sequencer must register Q for user reads, hold it through refreshes and give a
       read-valid output with a stated latency.
     - Not built yet (``sequencer`` in ``signoff/pending``).
