=====================================
Yarstep production test procedure
=====================================

In test mode the decoder steers one cell alone to outp and every other cell
to outn. A tester reads the currents into the two outputs in each of the 19
single-cell states and in the state with every cell on outn. The current of
each cell follows from these 20 readings, and the transfer of every code is
the sum of the cell currents, so INL and DNL are known without a code sweep.
On the linearity testbench the INL predicted this way agrees with the INL of
a full code sweep within 0.0007 LSB in every one of 30 mismatch samples at
tt (clean-clone CI run of commit 742b804, extracted array), against the
specification's 0.1 LSB.

1. Set-up
=========

The pins are set as in the table below for the whole procedure.

.. list-table::
   :header-rows: 1
   :widths: 18 32 50

   * - Pin
     - Setting
     - Reason
   * - avdd, vddl, vdd
     - 1.2 V
     - the typical supplies, at which the linearity rows are judged
   * - iref
     - 39.2 uA into the pin, source impedance of 10 Mohm or more to avss
     - sets the unit current of 19.6 uA
   * - outp, outn
     - 50 ohm each to avdd, current read into each pin
     - the output voltages must be those of normal operation, because each
       cell's current depends slightly on the voltage across it and the
       0.1 LSB agreement was shown with these loads
   * - rst_n
     - high
     - reset holds the decoder's registers cleared, which steers every
       cell to outn
   * - clk
     - 200 MHz, running
     - test_en and test_sel pass through the decoder's registers and the
       cells' latches, which move only on clock edges
   * - test_en
     - high
     - selects test mode
   * - test_sel[4:0]
     - 0 to 18, or 31
     - the cell steered alone to outp. 31 (or any value from 19 to 31)
       steers every cell to outn
   * - d[7:0]
     - any static value
     - ignored while test_en is high

The cells are numbered as the table below shows. A cell's weight is its
current in units of the unit current.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - test_sel
     - Cell
     - Weight
     - Steered to outp in normal operation
   * - 0 to 3
     - binary 0 to 3
     - 1, 2, 4, 8
     - when d0 to d3 is set
   * - 4 to 18
     - unary 4 to 18
     - 16
     - unary cell k from code 16 (k - 3) upwards

2. Readings
===========

The 20 states are read in any order. The table below lists them under the
names that the log uses.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - State
     - test_sel
     - Expected reading
   * - all_outn
     - 31
     - outp near 0, outn the whole full scale of about 5 mA
   * - cell0 to cell18
     - 0 to 18
     - outp the selected cell's current, outn the full scale less that current

Each reading is taken at least 1 us after the rising clock edge that takes
the new test_sel value, and averaged over at least 200 clock periods. The
currents are logged in amperes as a CSV file with the columns ``state``,
``i_outp_a`` and ``i_outn_a``. Both currents are counted positive when they
flow from the load into the pin, so that both readings of a working part are
positive. Lines that begin with ``#`` are notes.

A new test_sel value is taken at a rising edge of clk, passes the output
register at the next rising edge and the cells' latches at the falling edge
after it, so the outputs move 1.5 clock periods after the edge that takes it.
``make test-mode`` runs the whole DAC in test mode at tt with the extracted
array (``benches/test_mode.spice``, run at commit db243a5). It steps test_sel
from 31 to 4, 0 and 31, 100 ns apart, with the data inputs held at 0xFF. In
the trace of that run the output crosses half its step 8.15 to 8.18 ns after
the edge. The clock average of the differential current is within 0.01 LSB
of its final value from 10 ns after the edge onwards, and moves by at most
0.0001 LSB over the last four clocks of each state. The clock feeds through
as a ripple of 0.09 to 0.11 LSB peak to peak inside every clock period, which the
averaging removes. The 1 us wait leaves a hundred times the simulated
settling for the tester's own wiring. The states read as follows.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - State
     - I(outp) - I(outn) (mA)
     - Settled after the edge (ns)
   * - all_outn (from reset)
     - -4.9523
     -
   * - cell4
     - -4.3309
     - 10
   * - cell0
     - -4.9135
     - 10
   * - all_outn (again)
     - -4.9523
     - 10

The all_outn state reads the same before and after, and its 4.9523 mA is
the full scale per side that the linearity testbench prints at tt. In normal
operation code 0xFF would steer every cell to outp, so these readings also
show that test mode overrides the data inputs.

3. Arithmetic
=============

Let D(s) = I(outp) - I(outn) be the differential current of state s. When
cell k alone moves from outn to outp, D rises by twice its current, so

::

   I(k)    = (D(cell k) - D(all_outn)) / 2
   T(c)    = sum of I(k) over cells on outp at code c
             - sum of I(k) over cells on outn at code c
   LSB     = (T(255) - T(0)) / 255
   INL(c)  = (T(c) - T(0)) / LSB - c           for c = 0 to 255
   DNL(c)  = (T(c) - T(c - 1)) / LSB - 1       for c = 1 to 255

INL and DNL are those of the differential current with an endpoint fit, as
the linearity testbench computes them. A leak into either pin that is the
same in every state cancels in the difference.

4. Limits
=========

A part passes when both limits of the table below hold at every code.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Limit
     - Source
   * - \|INL\|, untrimmed
     - at most 0.75 LSB
     - specification
   * - \|DNL\|, untrimmed
     - at most 0.5 LSB
     - specification

5. Tool
=======

``python3 -m yarstep.tester LOG.csv`` reads a log and prints the current of
each cell in uA and in units, the INL and DNL at every code, the worst of
each with its sign and code, and the verdict against the limits. Where the
same worst value stands at several codes, the lowest code is given. The exit
status is given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Status
     - Meaning
   * - 0
     - the part passes
   * - 1
     - the part fails a limit
   * - 2
     - the log is refused: a state missing, read twice or unknown, a value
       that is not a number, a count other than 20, a missing column, or
       readings with no full-scale step. The message names the line and the
       state.

6. Example
==========

``make linearity-plot`` runs the linearity testbench over 30 mismatch samples
at tt on the extracted array, picks the sample with the worst \|INL\|
(sample 10) and writes its 20 test-mode states as a tester log,
``tests/cases/tester_tt_worst_inl.csv``, whose first lines name the run.
The run was made at commit 0cb34f1. The same sample reads the same INL and
DNL in the clean-clone CI run of 742b804, where its 0.214 LSB is the worst
\|INL\| of the 30 samples. The tool reads the log as follows.

::

   $ python3 -m yarstep.tester tests/cases/tester_tt_worst_inl.csv
   cell currents

   cell   current_ua     units
      0      19.2833    0.9948
      1      38.4569    1.9840
      2      77.9560    4.0217
      3     155.3975    8.0170
      4     310.9341   16.0411
      ...
     18     310.0195   15.9939

   LSB of the differential current, endpoint fit: 38.7672 uA
   ...
   figure   worst_lsb   code   limit_lsb   result
   INL       +0.21315    172        0.75   pass
   DNL       -0.10163    192        0.50   pass

   PASS

The table below sets the tool's figures against the testbench's own, which
come from the code sweep of the same sample.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Code sweep (testbench)
     - Test mode (tool)
     - Difference
   * - worst \|INL\| (LSB), code
     - 0.21366, 172
     - 0.21315, 172
     - 0.00051
   * - worst \|DNL\| (LSB), code
     - 0.10168, 192
     - 0.10163, 192
     - 0.00005
   * - prediction_error_lsb
     - 0.00064
     -
     -

The difference of the worst INL lies within the testbench's own prediction
error, the largest difference between the two INL curves at any code.
