# Behavioural model of the IP

`herqua.ip.Herqua` is the control logic of doc/logic.md written as a Python model and closed around the model's Plant. It holds one corner's fitted LoopParameters, loaded from the committed tables in herqua/model/tables, and the logic's register map. The sequence runs one clk edge a step, so its waits, windows and timeouts come out in the same cycles as in the RTL, while the Plant supplies the divider edges, qsign and phase_ok. The model needs no simulator and runs a cold start in about 0.3 s of CPU time.

We use it to answer questions about the register interface and the start-up sequence without the cocotb bench, and the tests in tests/ hold it to the RTL.

## Use

```python
from herqua.ip import BAND, CTRL, STATUS, Herqua

pll = Herqua.corner("tt", f_ref_hz=250e6)   # reset is released at time zero
pll.run(0.2e-6)                             # the port takes writes from 100 ns
pll.write(BAND, 0x85)                       # override to band 5
pll.run(3e-6)
print(hex(pll.read(STATUS)))                # 0x58, acquiring in band 5

result = pll.relock_from_standby()
print(result.lock_s, result.locked_flag_s, result.band, hex(result.status))
```

`Herqua(parameters, f_ref_hz)` takes any LoopParameters, for example a table from the model bench. `run(seconds)`, `run_cycles(n)` and `run_until(condition, limit_s)` advance the model, and `time`, `state`, `band`, `locked`, `status` and `outputs` show where it stands. The Plant is reachable as `pll.plant`, so its fault hooks (`start_signs`, `dead`, `frequency_offset_hz`) can be set between runs.

The model refuses input that would give a figure without meaning. A reference that is zero, negative, infinite or NaN raises ValueError, in the constructor and in every scenario, and so does a run time that is negative, infinite or NaN. A scenario given no reference runs at `default_f_ref_hz`.

## Registers

`write` and `read` take an address from 0x0 to 0xF and data from 0x00 to 0xFF, and raise ValueError outside that range, since the port is four address bits and eight data bits wide.

| address | register | written bits | read back | reset |
|---|---|---|---|---|
| 0x0 | CTRL | 0 pd, 1 auto_recal, 2 start | bits 1:0, start reads 0 | 0x00 |
| 0x1 | BAND | 3:0 override band, 7 override enable | bits 7 and 3:0, bits 6:4 read 0 | 0x00 |
| 0x2 | LOCK_TOL | 3:0 lock tolerance in counts, 7:4 loss-of-lock tolerance | all | 0x42 |
| 0x3 | LOCK_WINDOWS | 7:0 good windows before locked, 0 acts as 1 | all | 0x01 |
| 0x4 | STATUS | none, a write is dropped | 0 locked, 1 cal_error, 2 quad_error, 3 busy, 7:4 band | |
| 0x5 to 0xF | unmapped | none, a write is dropped | 0x00 | |

A write to CTRL with bit 2 set asks for one start pulse, which reruns the sequence from power-up in any state but standby and is dropped in standby. busy is set in every state except standby, locked, cal_error and quad_error, so in standby STATUS holds the band in bits 7:4 and zeros below. locked is gated by the synchronised qsign, as at the RTL's output.

The port runs on its own reg_clk, which rises `reg_phase_s` (20 ns) after time zero and every `reg_period_s` (40 ns) after that, as in tests/register_tb.sv. It follows herqua_regs.sv flop for flop.

- A `write` call is taken at the next rising edge of reg_clk that the model has not run yet. A second write before that edge waits for the edge after it, one write an edge. A write reads back from the edge that takes it.
- The port drops writes on the first two reg_clk edges after reset, behind its reset synchroniser, so the first write it takes is on the third edge, 100 ns after reset with the default clock. `reset` also drops writes still waiting for an edge.
- A write starts a transfer on the next reg_clk edge. The request crosses into clk through two flops, the clk side copies the snapshot on the edge after that, and the sequencer uses it on the next one. The acknowledge returns through two reg_clk flops before the next transfer can start. A write made while a transfer is open goes in the next one, and so does a start write, which then gives a pulse of its own.
- `read(STATUS)` returns STATUS through two reg_clk flops, so it shows a change two reg_clk edges after the clk edge that made it, and it reads 0x00 until the fourth edge after reset. The `status` property gives the clk side's value at once.
- A reg_clk edge within 1 ps of a clk edge is taken as the same instant. Each side then samples the other's flops as they were before the edge, as Icarus does.

## Scenarios

Each scenario starts a new Plant and releases reset at time zero. The lock time is judged as benches/logic/coldstart.py judges it. The model runs until locked is asserted and then until the phase error has stayed under 5 ps for 2 us, within 40 us. It is then held for 0.5 us more with over 100 divider edges. The result gives the time of the last divider edge 5 ps or more from its reference edge (`lock_s`), whether the error was held (`held`), the time locked was asserted (`locked_flag_s`), and band and STATUS at the end.

| method | what is run | times count from |
|---|---|---|
| `cold_start(f_ref_hz)` | reset, band search and lock | reset |
| `band_override(band, f_ref_hz)` | BAND written to 0x80 + band 0.2 us after reset, at band's vmid frequency over N unless a reference is given | reset |
| `power_down(f_ref_hz)` | cold start, then pd written and 10 us in standby, STATUS read in standby | reset |
| `relock_from_standby(f_ref_hz)` | cold start, pd written while locked, 10 us in standby, pd cleared | the call that clears pd, which the port takes at the next reg_clk edge |

A scenario raises ScenarioError when the model does not pass through a state that the scenario relies on. Every scenario needs the logic to have left standby once the lock is judged. power_down and relock_from_standby need the cold start to end in LOCKED before they write pd, and need STANDBY with pd asserted 10 us after the write. band_override needs BAND to read back the override and the band output to be the override band. A cold start that does not lock is a result, with `held` false and no locked flag, and raises nothing.

## Timing against the RTL

The sequence, its constants and the band search follow herqua_sequencer.sv cycle for cycle. The crossings are modelled as listed below.

- qsign and phase_ok are taken from the Plant at the falling edge of clk and pass two flops, as in the logic bench.
- The sequencer starts on the third clk edge after reset is released, behind the reset synchroniser, and the register port takes writes from the third reg_clk edge.
- The register port, its transfer into clk and the STATUS synchroniser are modelled flop for flop, as described under Registers. In silicon the STATUS bits pass their flops one by one, so the band field can read torn while busy is set. The model and the simulator never tear it.
- A window counts the divider edges between the clk edges on which the gate opens and closes. The RTL counts over the gate as synchronised into fb_half, which has the same length and is shifted by two fb_half edges. The count is read three clk edges after the fourth divider edge that follows the gate's closing, as the acknowledge falls, or as zero after the 16-cycle watchdog. A window without any divider edge is read as zero two cycles after it closes. The RTL does the same only when the acknowledge never rose, so an oscillator that stops within the first few edges of a window is read by the watchdog in the model and at once in the RTL.
- A divider edge within 1 ps of a clk edge is taken to miss that clk edge on both sides. In lock the divider edges fall on the reference edges, and Icarus orders such coincident edges in this way in the bench. A window in lock therefore takes 264 cycles, one more than in the search. In silicon either order can occur.

## Results

These come from the tables made by the model bench on e63a187 (`make tables`), with the RTL figures from the cold-start runs of the model bench in CI on 33d341a, which measures the same parameters that the tables hold, with one lock window (LOCK_WINDOWS reset 0x01). The model figures are herqua.ip's cold_start on the same commit.

| corner | reference, MHz | model lock_s, us | RTL lock_us, us | model locked flag, us | RTL locked flag, us | band (model) |
|---|---|---|---|---|---|---|
| tt | 243.75 | 14.06 | 14.06 | 15.87 | 15.86 | 10 |
| tt | 250 | 13.90 | 13.90 | 17.58 | 17.57 | 7 |
| tt | 256.25 | 13.55 | 13.56 | 17.16 | 17.15 | 5 |
| slow | 243.75 | 14.31 | 14.31 | 18.04 | 18.03 | 6 |
| slow | 250 | 14.03 | 13.91 | 17.58 | 17.57 | 3 |
| slow | 256.25 | 13.62 | 13.63 | 17.15 | 17.14 | 1 |
| fast | 243.75 | 14.05 | 14.05 | 18.03 | 18.03 | 14 |
| fast | 250 | 13.73 | 13.76 | 17.58 | 17.58 | 11 |
| fast | 256.25 | 13.30 | 13.30 | 17.15 | 17.15 | 8 |

coldstart.py runs its three references one after another in one simulation. Its 250 MHz case at slow gives 13.91 us against the model's 14.03 us, where every other case agrees within 0.03 us. On e276f15 the same case gave 13.83 us against 14.06 us, and 14.06 us run alone (`--ref-mhz 250`), so the difference comes from the order of the cases in one simulation (coldstart_order in signoff/pending). The locked flags differ by at most 0.01 us.

The relock figures below are those that `python3 -m pytest -q tests/test_ip.py` prints, run on d3c6e05 with the register port modelled flop for flop. Before that the model took a write at the moment of the call, and gave 13.90, 14.11 and 13.80 us and flags at 17.63, 17.64 and 17.63 us. The call that clears pd now waits for its reg_clk edge, which moves both figures by one clk cycle at every corner. The cold-start and band-override figures did not change.

| scenario at 250 MHz | tt | slow | fast |
|---|---|---|---|
| relock from standby, phase error under 5 ps, us after pd is cleared | 13.91 | 14.12 | 13.81 |
| relock from standby, locked flag, us after pd is cleared | 17.64 | 17.65 | 17.64 |
| STATUS after the relock | 0x71 | 0x31 | 0xb1 |

The logic bench's relock case gives 14.01 us at tt, counted from just before its register host starts the write, which lands up to two reg_clk periods later.

## Verification

`python3 -m pytest -q tests` runs the model's tests with the rest of the suite.

- test_registers.py runs each sequence in tests/cases/registers through the RTL in Icarus (tests/register_tb.sv, herqua_logic with fb_half held low) and through the model with a dead oscillator, and compares them read for read. The sequences cover every address after reset, each register written and read back, start reading 0, writes to STATUS and to unmapped addresses, and STATUS in standby, power-up, acquisition under override, the lock timeout at LOCK_WINDOWS 2 and 0, and cal_error after a search. The test fails when iverilog or vvp is missing.
- test_registers.py also runs 60 random sequences in the same way, seeds 1 to 60, each of 40 resets, waits, writes and reads over every address. Waits run from 1 ns to 8 us. A reset that would be released on a clock edge is drawn again, because the simulator's order of events would then decide the outcome.
- In the bench clk rises at 5 ns, as the model's does at its default phase, so no clk edge falls on a reg_clk edge. rst_n is held low for 110 ns, which releases a reset that follows an access between clock edges. The host drives the port at the next falling edge of reg_clk, found from the time, so that a wait ending on that edge does not race the clock.
- test_ip.py runs a cold start and a band override at tt, a power-down, the relock from standby at tt, slow and fast against the specification's 20 us, and checks that LOCK_WINDOWS 0 locks as 1 does. The relock times are printed at the end of the run.
- test_ip.py also covers loss of lock on a dead oscillator with and without auto_recal, loss of lock on phase_ok, the lock and loss fields of LOCK_TOL, the scenarios' state checks, the refused inputs, the write queue and the STATUS synchroniser. The LOCK_TOL cases replace the Plant with a divider at a fixed count error and phase_ok high, since the Plant's loop pulls a count error back to zero and drops phase_ok on the way.
- test_ip_faults.py copies herqua/ for each patch in tests/cases/faults, applies the patch and runs the tests named for it on the copy in a new process. Each patch is a deliberate test bug, and the test fails unless the named tests fail on an assertion or a ScenarioError, and pass on an unpatched copy.

| planted bug | caught by |
|---|---|
| relock_pd_not_written, relock_from_standby writes CTRL 0x00 for pd | the relock's standby check, in test_relock_from_standby |
| lock_tol_fields_swapped | test_lock_tolerance_field, test_loss_tolerance_field |
| auto_recal_bit_2, auto_recal decoded from the start bit | test_loss_of_lock_with_auto_recal |
| no_loss_of_lock | both dead-oscillator cases, test_loss_tolerance_field, test_loss_of_lock_on_phase |
| status_unsynchronised, STATUS read without its two flops | test_status_lags_two_reg_clk_edges, 38 of the 60 random sequences |

## Agreement with the RTL

The random sequences give the following in test_registers.py, with tests/register_tb.sv as it now stands, on the model of d3c6e05 and on the flop-for-flop port. The earlier model took writes at once after reset, read STATUS from the clk side and sent a write made during a transfer with that transfer. Counted on the model over the 60 seeds, 50 writes fall on the two reg_clk edges after a reset, 141 of the 551 writes to registers land while a transfer is open, and 62 STATUS reads are made while a change is still in the synchroniser.

| model | sequences that agree | reads that agree |
|---|---|---|
| port as on d3c6e05 | 15 of 60 | 705 of 796 |
| port modelled flop for flop | 60 of 60 | 796 of 796 |

We also ran the 60 sequences once with the bench's clk at its former phase, where every reg_clk edge falls on a clk edge, against the model at `phase_s` 0. All 796 reads agreed, which checks the model's rule for shared edges.

No difference remains, so `KNOWN_MISSES` in test_registers.py is empty. A difference found later is listed there by seed and read index, and here with its cause. The test passes on a listed difference, fails on any other, and fails on a listed read that agrees again.
