# Production test

Each die is tested in test mode, with no electrode on the pad. With tmode high, ps_testmux steers the
charge and share switches to the on-chip ps_ctest (30 pF), so one conversion exercises the buffer,
the test switches, Cint, R, the comparator and the counter against a known capacitor. With atest_en
also high, Vint is switched to the atest pin, where the tester digitizes the share level and the
discharge. We extract Tref from that waveform, and the tester holds the count and Tref to the pass
windows below. The test runs at 27 C, so the windows come from test-mode runs at 27 C with slow,
typical and fast transistors and passives, and not from the four sign-off corners, whose only fast
passives are at -40 C.

## Tester set-up

| Pin | Setting |
|---|---|
| vdda | 3.3 V |
| vddd | 1.2 V |
| vref12 | 1.2 V, set to 0.1 % |
| clk | 100 MHz |
| rst_n | low through power-up, then high |
| start | one rising edge per conversion, after the previous done |
| tmode | high |
| atest_en | low for the first count, high for the capture |
| pad | open |
| atest | digitizer at 100 MS/s, 1 Mohm and 5 pF with its cable |
| temperature | 27 C |

## Sequence

1. Power up with rst_n low, set tmode high and atest_en low, and release rst_n.
2. Start two conversions and read the count after the second done. This is the count with the test
   pin off.
3. Set atest_en high. tmode and atest_en are taken only between conversions, so change them only
   after done.
4. Arm the digitizer on atest, start two conversions and capture both. Read the count after the
   second done. This is the count with the test pin on.
5. Extract Tref from the capture at Vref = vref12/3 = 0.4 V and take the second conversion:

       python3 tester/tref.py capture.txt --vref 0.4

6. The die passes when the two counts and Tref lie inside the window.

The first conversion of each pair is discarded, as in the runs behind the window, which count the
second conversion after power-up.

## Pass window

| Measure | Low | High |
|---|---|---|
| count, test pin off | 307 | 646 |
| count, test pin on | 281 | 554 |
| Tref at 0.4 V, test pin on | 2.741 us | 5.450 us |

Each end is the lowest or highest of the five corner runs below, widened by the guard bands in this
table. A good fast die at 27 C (tester_ff) gives 313 counts with the pin off, 287 with it on and
Tref of 2.809 us, so it lies 6 counts, 6 counts and 68 ns inside the lower ends. The Tref guard for the threshold is turned into time through each run's own slope at Vref
(time constant times 2 mV over 0.4 V), which gives 21 ns at the fast corners and 39 ns at the slow
ones.

| Guard | Count | Tref | Reason |
|---|---|---|---|
| mismatch | 1.46 % | 1.10 % | the largest deviation of the window's own eight samples from the tester_tt run (below), which is more than the 1 % floor |
| quantisation | 1 count | | the synchronised trip lands on either side of a clock edge |
| time | | 10 ns | one sample of the 100 MS/s digitizer, for the time base and the interpolated crossing |
| threshold | | 2 mV at Vref | vref12 set to 0.1 % (0.4 mV at Vref), 1 mV of digitizer offset and 0.5 mV rms of noise at the crossing |

The counts need no guard for the tester's accuracy. They are counted on the tester's clock, whose
error is a few ppm, and Vcp/Vref is a resistor ratio, so the setting of vref12 does not enter them.
Tref does depend on vref12, because the tester compares Vint with a fixed 0.4 V.

The window is printed by `make window` and written to build/window/window.txt. window.py takes the
mismatch guard as 1 % or as the largest deviation of the samples from the tester_tt run, whichever is
larger.

## Load of the test pin

While atest_en is high, the tester's 1 Mohm is in parallel with R (130 kohm in place of 150 kohm at
typical), and its 5 pF adds to Cint. The resistance is what moves the count. At tester_tt the count
falls from 463 with the pin off to 410 with it on, 11 %, and by 14 % and 8 % at the slow and fast
passives. The capacitance lengthens the time constant but also lowers the share level, and the two
nearly cancel: at tester_tt, 4 pF and 6 pF gave 409 and 411 counts and Tref of 3.990 and 4.011 us.
Note that the window with the pin on holds for this load only. A tester with another input needs
`make window` again with atest_rload and atest_cload changed in tester/window.toml. With atest_en
low, the test TG isolates the load, and the count with the pin off agrees with the equation as in
CI's tmode runs (0.06 to 0.22 % error in the pin-off runs below).

The tester's threshold is not the chip's own. The comparator trips at Vref = Vcp/5, and the buffer
sets Vcp to 1.982 to 1.986 V at these corners (the tmode runs' vcp_s), so Vref is 0.3964 to 0.3971 V.
Tref at 0.4 V is therefore about 30 to 70 ns shorter than the time to the comparator's crossing.
The window is derived at the same 0.4 V, so it allows for this.

## Tref extraction

tester/tref.py reads the time and Vint columns of the capture, either as ngspice wrdata writes them
(time and value pairs, Vint first) or as a plain two-column file. For each conversion in the record
it proceeds as follows:

1. A conversion starts where Vint rises 20 mV above Vref and ends at the first sample at or below
   Vref. The 20 mV keeps noise at the crossing from starting another conversion.
2. ln(Vint) is fitted against time on the discharge, from 5 % of the swing below the peak down to the
   first sample below Vref. The fit gives the time constant.
3. The plateau is where the fitted exponential meets the peak. Vint must be held within 1 % of the
   peak (2 mV at least) for 20 ns before that point, and the plateau level is its mean there.
4. The discharge starts where the fitted exponential meets the plateau level, and Tref runs from
   there to the crossing of Vref, interpolated between the two samples around it.

The extractor prints Tref, the plateau level, the time constant and the start of each conversion.
It stops with an error, and its command exits with 1, when the time does not rise, when a value is
not a number, when a line has a column missing, when the record ends before the crossing, when no
plateau is held before the discharge, when Vint never rises above Vref, when the discharge is not
exponential (rms error above 0.02 in ln Vint), or when the crossing falls between two samples that
are too far apart to interpolate.

The figure below shows a test-mode conversion with the test pin off, as the comparator sees it. The
comparator output falls 38.9 ns after Vint crosses Vref, and the logic input 0.4 ns later. The end
phase then empties Cint about 70 ns after the crossing, which is the step at the end of each record.
Vref is kicked to 0.454 V by the share edge and has settled to within 0.01 mV of its final value
100 ns before the discharge starts.

![Discharge and trip](trip.png)

doc/trip.png comes from the trip bench (tester/trip.sp) at tt, 27 C, with the drawn core extracted:
`python3 doc/plots.py trip --corner tt`, which runs `signoff sim tester/window.toml trip --corner tt`.

## Runs behind the window

Every run below is the tmode deck (under the bench name tmode_tester, which no row judges) in
tester/window.toml, at 27 C, vdda 3.3 V and vddd 1.2 V. signoff simulates the seven drawn cells
(ps_bias, ps_comp, ps_lsdown, ps_swshare, ps_swdis, ps_rdis and ps_cint) as extracted from their
layouts, and the rest of the channel (buffer, string, charge switch, level-up shifters, test mux and
Ctest) as schematics. The pad cell is not in the test-mode deck. `make window` runs them:

    signoff sim tester/window.toml tmode_tester --corner tester_ss,tester_tt,tester_ff,tester_ss_fastrc,tester_ff_slowrc --samples 0 -j 2 --out build/window/pin_on
    signoff sim tester/window.toml tmode_tester --corner (the same) --samples 0 --at atest_pin=0 -j 2 --out build/window/pin_off
    signoff sim tester/window.toml tmode_tester --corner tester_tt --samples 8 -j 2 --out build/window/mismatch
    python3 tester/window.py build/window

R, Cint and Ctest are the bench's own measures on twin instances. The two crossings (slow
transistors with fast passives, fast with slow) add four runs and give the same counts as the
corners with the same passives, so the window's ends are set by the passives.

| Corner | Transistors | Passives | R (kohm) | Cint (pF) | Ctest (pF) | Count, pin off | Count, pin on | Tref (us) | Time constant (us) | Plateau (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| tester_ss | ss | wcs | 187.6 | 44.08 | 32.99 | 635 | 545 | 5.326 | 7.786 | 0.793 |
| tester_ff_slowrc | ff | wcs | 187.6 | 44.08 | 32.99 | 635 | 545 | 5.342 | 7.785 | 0.794 |
| tester_tt | tt | typical | 150.1 | 40.09 | 30.00 | 463 | 410 | 4.012 | 5.914 | 0.788 |
| tester_ss_fastrc | ss | bcs | 112.7 | 36.10 | 27.00 | 313 | 287 | 2.803 | 4.185 | 0.781 |
| tester_ff | ff | bcs | 112.7 | 36.10 | 27.00 | 313 | 287 | 2.809 | 4.184 | 0.783 |

Eight mismatch samples at tester_tt (fixed seeds, test pin on) gave counts of 407 to 416 against
410 without mismatch, and Tref of 3.999 to 4.056 us against 4.012 us, that is within 1.46 % and
1.10 %, and window.py took these as the mismatch guards. Tref also moves with the buffer's offset,
which shifts Vcp and the plateau with it against the tester's fixed 0.4 V, while the count sees only
the ratio Vcp/Vref. The samples are drawn afresh whenever the netlist gains devices (the supply
monitor did), so an earlier run of the same seeds gave 409 to 413 counts. Eight samples do not show
the tails, so the mismatch guards are an estimate to be replaced by a lot's spread.

![Test pin in the window runs](window_atest.png)

doc/window_atest.png shows the second conversion of each pin-on run, as `python3 doc/plots.py atest
build/window` draws it from the runs above. Each has a flat plateau of about 0.78 to 0.79 V after the
share rise, a clean exponential through 0.4 V, and the drop of the end phase. The plateau falls by
about 1.3 mV in the 70 ns before the discharge, because the 1 Mohm also drains Cint, and the atest
pin sits about 0.7 mV below Vint, from the 1 Mohm's current through the test TG.

## Tests

tests/test_tester.py backs the extractor and the window, on records that tests/cases/tester_waveforms.py
generates: a charge phase, the share rise with a 10 ns time constant, share and gap of 190 ns, an exact
exponential discharge and the end phase, twice in one record.

| Test | What it checks |
|---|---|
| known exponential | Tref within 0.1 % of tau ln(V0/Vref), and the time constant and plateau level within 0.1 %, for four records (plateau 0.78 to 1.0 V, tau 4.2 to 9 us, Vref 0.3 and 0.4 V, samples every 2 and 10 ns) |
| wrong answers | a doubled or halved time constant, a flipped sign, the rising edge taken for the falling one and the share start taken for the discharge start each lie outside that 0.1 % |
| noisy record | 0.5 mV rms at 100 MS/s (fixed seed), Tref and time constant within 0.5 % |
| file formats | wrdata and two-column files read alike, and the command prints each conversion |
| garbled records | repeated or falling time, a NaN, a record cut before the crossing, no plateau, no discharge, Vint below Vref throughout, a crossing not resolved, a line with columns missing, and unreadable or missing files each fail with an error and a non-zero exit |
| window in both orders | unequal corner results in both orders give the same count and Tref windows, and the mismatch share is the same in both orders |
| window ends | the ends come from the lowest and highest runs, each with its own guard |
| window from run folders | window.py on generated run folders writes the expected window, and it fails with no window.txt on a run without a count, with err or ovf set, with no mismatch samples, with no tester_tt run, or with a garbled waveform |

The tests take about 7 s (12 s of CPU time) and simulate nothing. The window runs are not in CI.
