# Control logic

The control logic is synthesisable SystemVerilog in `rtl/`, one block a file. It runs on clk (ref/2, 121.9 to 128.1 MHz) and holds the start-up sequencer, band search, lock and loss-of-lock detection, the quadrature-sign check and the register block. The register port has its own clock, reg_clk, which is asynchronous to ref, and the band counter runs in the fb_half domain.

| file | block |
|---|---|
| herqua_logic.sv | top level, synchronisers and the pump code table |
| herqua_sequencer.sv | start-up, sign check and restart, band search, lock and loss of lock |
| herqua_counter.sv | gated count of both fb_half edges over a 256-cycle window, with its watchdog |
| herqua_regs.sv | registers on reg_clk and their transfer into clk |
| herqua_sync.sv, herqua_reset_sync.sv | two-flop synchroniser and reset synchroniser |

## Ports

| port | direction | domain | description |
|---|---|---|---|
| clk | in | clk | ref/2 from tspc_div2 |
| rst_n | in | async | asserted asynchronously, released through a synchroniser in each domain |
| fb_half | in | fb_half | divider output halved, counted on both edges |
| qsign | in | async | high when the oscillator runs in the wrong quadrature sign |
| phase_ok | in | async | high when no one-sided pfd pulse in the last reference cycle lasted over 300 ps |
| reg_clk, reg_addr[3:0], reg_wdata[7:0], reg_we | in | reg_clk | register port, sampled on the rising edge of reg_clk |
| reg_rdata[7:0] | out | reg_clk | read data for reg_addr, from reg_clk flops through a multiplexer |
| locked, cal_error, quad_error | out | clk | status |
| band[3:0] | out | clk | band code, 0 is the highest frequency |
| osc_en, boost, pd | out | clk | oscillator tails, restart boost and power-down, through lsup |
| hold | out | clk | vctrl held at vmid with the pump off |
| icp_scale[1:0] | out | clk | pump current code of the present band |

Every output to the analog blocks comes straight from a flop, so none of them can glitch on a state change. locked is the only exception, because it is gated by the synchronised qsign.

## Registers

| address | register | bits | reset |
|---|---|---|---|
| 0x0 | CTRL | 0 pd, 1 auto_recal, 2 start (self-clearing, reads 0) | 0x00 |
| 0x1 | BAND | 3:0 band override value, 7 override enable | 0x00 |
| 0x2 | LOCK_TOL | 3:0 lock tolerance in counts, 7:4 loss-of-lock tolerance | 0x42 |
| 0x3 | LOCK_WINDOWS | 7:0 windows in tolerance before locked (0 acts as 1) | 0x01 |
| 0x4 | STATUS (read) | 0 locked, 1 cal_error, 2 quad_error, 3 busy, 7:4 band | |

The registers live on reg_clk, so a write lands there on the reg_clk edge that samples reg_we, whatever the phase of clk. After every write the register block takes a snapshot of all registers, toggles a request that crosses into clk through two flops, and waits for the acknowledge to come back the same way before it sends the next snapshot. The snapshot is held still while the request is open, so the clk side copies it whole. Writes that arrive while a transfer is open are carried by the next one. The clk side therefore always ends up with the latest value of every register, and each start write gives exactly one start pulse on clk unless several start writes fall into the same transfer. A transfer takes about two reg_clk and three clk cycles.

The port takes writes from the third rising edge of reg_clk after rst_n is released. STATUS bits are synchronised into reg_clk one by one. The band field can read torn only while busy is set, because band does not move otherwise.

## Sequence

After reset, and after pd is cleared, the logic powers the analog blocks up with hold set, enables the oscillator and waits 128 cycles. It then reads the synchronised qsign for 64 cycles. A wrong sign at any sample restarts the oscillator: osc_en is low for 32 cycles, then high with boost for 128 cycles (1.0 to 1.05 us over the reference range), and the sign is read again. After three restarts that all end in the wrong sign, quad_error is asserted and the logic stops with hold set.

With the right sign, band search runs with hold set. It is a four-step binary search that keeps a trial band when its count is at least 512 (at or above the target), then counts the neighbour on the far side of the target. When no trial was kept, that neighbour is band 0, and when band 15 was kept there is none. The band with the smallest count error over every window is kept, so bands 0 and 15 are counted like any other. Each step waits 32 cycles after the band changes. If the kept band is more than 4 counts (62.5 MHz) from the target, cal_error is asserted with hold still set. With the override enabled, the search is skipped and the override band is used.

Otherwise hold is released and the lock detector counts windows back to back. A window is good when its count is within LOCK_TOL, phase_ok was high at every sample and qsign stayed low. locked is asserted after LOCK_WINDOWS good windows in a row. If that has not happened after 4 + LOCK_WINDOWS windows, cal_error is asserted. A window takes 256 cycles plus about 5 to close and read, so the 4 windows give at least 8.1 us for acquisition at any LOCK_WINDOWS setting.

While locked, loss of lock is declared when a count leaves the loss-of-lock tolerance or when two windows in a row had phase_ok low at some sample. locked then falls, and the logic searches again when auto_recal is set, or goes back to acquisition with a new timeout when it is not. A wrong sign while locked clears locked at once and goes to the oscillator restart with its retry limit before any search.

Writing pd moves every state to standby (pd and hold high, osc_en low). In standby the macro turns off iref and every tail it biases, but the output buffers' followers and sinks, the bias dividers of the output and divider buffers and the bank supply's reference dividers stay across vcc, so standby still draws current from vcc. The standby current is not given. Clearing pd runs the whole sequence from power-up, since ref, the clk divider and the logic stay on under pd. A start write reruns the sequence from power-up in any state but standby.

| constant | value |
|---|---|
| power-up wait | 128 cycles |
| sign check | 64 cycles |
| restart | 32 cycles off, 128 cycles with boost |
| settle before a search window | 32 cycles |
| count window | 256 cycles, target 512 |
| watchdog after the gate closes | 16 cycles |
| calibration tolerance | 4 counts |
| lock timeout | 4 + LOCK_WINDOWS windows |
| loss of lock on phase_ok | 2 windows in a row |
| restarts before quad_error | 3 |

## Band counter

Two 12-bit counters count the rising and the falling edges of fb_half. Each is gated by its own two-flop synchroniser of the window gate, clocked on its own edge, and the counters are never cleared. The clk side reads their sum before it opens the gate and again once the synchronised gate acknowledge has fallen, and the count is the difference. Both reads are made while both gates are closed, so the counter values are static when sampled. If the acknowledge never rose during the window, or has not fallen 16 cycles after the gate closed, the window reads as zero. A dead or stopped oscillator therefore reads as too slow and never holds up the sequence.

The fb_half flops are reset by rst_n directly. The gate is low during reset, so no fb_half flop can change on the first edges after the release.

## Flow

benches/flow/flow.py runs the RTL through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform ihp-sg13g2, configuration in flow/) to a routed block and stops before the flow's `make lvs`, which fails as installed. Synthesis reads the SystemVerilog through slang. The constraints (flow/constraint.sdc) give clk and fb_half 7.805 ns, from the highest reference of 256.25 MHz, and reg_clk 10 ns. No host frequency is specified, so 100 MHz is an assumption of this block, and a faster host needs the register port timed again. Every crossing and asynchronous input is bounded by set_max_delay of one clk period, and cells and nets carry a 5% early and late derate. The routed block is timed at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, one corner at a time, with the flow's extracted wiring capacitance scaled by 1.12 and 0.88.

| figure | value |
|---|---|
| worst setup slack, slow corner | 1.946 ns |
| worst hold slack, fast corner | 0.098 ns |
| detailed router violations | 0 |
| core area | 45317 um² (die 62325 um²) |
| standard cells, fill excluded | 1733 |
| unannotated drivers | 26, every one a clkload dummy load of the clock tree |

These are from the flow bench in CI on d3c6e05, read again from that run's reports by `flow.py --reread`. The bench fails on any VIOLATED row of the reports (setup, hold, slew, capacitance or fanout), on an unannotated driver that is not a dummy load, and on a report section it cannot find. The worst setup path runs inside the clk domain from the band counter's count register into the sequencer, and the worst hold path from reg_wdata[7] to the LOCK_WINDOWS register. Note that the kit's Liberty corners are 1.08 and 1.32 V, wider than the project's 1.14 and 1.26 V.

## Pump code

icp_scale follows the band through a fixed table, one copy in herqua_logic.sv, which must equal `ICP_CODE_BY_BAND` in the model. Band 0 has the highest frequency and Kvco and so the lowest code.

| band | 0 to 3 | 4 | 5 and 6 | 7 to 15 |
|---|---|---|---|---|
| icp_scale | 0 | 1 | 2 | 3 |

## Clock-domain crossings

| from | to | crossing |
|---|---|---|
| qsign, phase_ok | clk | two flops |
| window gate | fb_half rising and falling | two flops each |
| gate acknowledge | clk | two flops |
| rise and fall counters | clk | static while read, no timing path to close |
| request | clk | two flops |
| acknowledge | reg_clk | two flops |
| register snapshot | clk | static while the request is open, no timing path to close |
| STATUS bits | reg_clk | two flops each |
| rst_n | clk, reg_clk | reset synchronisers |

## Verification

The reset test (`benches/logic/reset_tb.sv`) runs the RTL in Icarus with every clock running, asserts rst_n, and samples every output during reset, for 400 clk cycles after the release and while every register address is read. It prints `unknown_outputs = N`, the number of outputs that were unknown at any sample, and fails when N is not zero.

The cocotb bench (`benches/logic/test_logic.py`) closes its loops around the model's Plant. clk toggles at every reference edge of the Plant, fb_half toggles at every divider edge it returns, and qsign and phase_ok are taken from it at every falling edge of clk. band, hold, icp_scale, osc_en, boost and pd go back into the Plant after every rising edge. Every case checks that icp_scale equals the model's table at every cycle and that no output is unknown. A case that fails stays in and is counted.

| case | what must happen |
|---|---|
| lock at 243.75, 250 and 256.25 MHz, tt, slow and fast tables | locked, nearest band, vctrl inside the window, phase error under 5 ps within 20 us of reset and held |
| band 0 and band 15 at tt, band 0 at slow | locked in that band |
| every search count one low, 246.875 MHz, every table | locked in one of the two nearest bands |
| every search count one low, 246.875 MHz, tt bands cut to 20% overlap | locked in one of the two nearest bands, vctrl inside the window |
| reference half a count beyond band 0, and below band 15 | cal_error, never locked |
| wrong sign at start | one restart with 1 us of boost, then locked |
| wrong sign at every start | three restarts, quad_error, no search |
| wrong sign while locked | locked falls, osc_en falls before any band change, search after the boost, locked again |
| relock from standby in the wrong sign, auto_recal set | one restart after pd is cleared, locked in the right sign |
| dead oscillator | every count reads as too slow, cal_error |
| oscillator dies while locked | locked falls, cal_error after the timeout |
| LOCK_WINDOWS 6 and 255 | locked only after that many windows, no cal_error |
| loop held 12 MHz slow (count 511.2), auto_recal set and clear | locked falls while the counts stay in tolerance, a new search only with auto_recal |
| loop pinned 8 MHz slow after hold is released | never locked, cal_error |
| band override | no search, locked in the override band |
| relock from standby | pd by a register write, 10 us in standby, phase error under 5 ps within 20 us of clearing pd |
| icp_scale table | the code of each of the 16 bands under override |
| writes over a swept reg_clk phase | at 16 phases over a reference period, each write changes exactly its own fields once |

The Plant has no mode flip of its own, so the wrong sign while locked is taken as the wrong mode's frequency offset with qsign forced high until osc_en falls. The held and pinned loops swap the Plant's tuning table for one that is flat in vctrl, and the overlap case scales each band's tuning range about its vmid frequency.

`benches/logic/logic.py` runs both and prints `unknown_outputs`, `failures` (failed checks) and `cpu_min`. It exits non-zero when a simulator crashes or a case does not run to its end. `benches/logic/coldstart.py PARAMETERS.json` runs the RTL from reset with band search around the Plant at those parameters for references of 243.75, 250 and 256.25 MHz, and prints the worst time from the release of reset to a phase error that stays under 5 ps as `lock_us`.

The fault `logic_search_on_wrong_sign` (`faults/logic_search_on_wrong_sign.patch`) takes a wrong sign while locked as a plain loss of lock, and the wrong-sign-while-locked case fails on it.

## Results

These figures come from the model's Plant with its committed tuning tables, not from the schematic, on commit b9a5881. The fast table's delay leaves out cmldiv_ls and tspc_div4, because that chain does not divide at fast in the schematic (design review of the first transistor loop, R3-1).

| run | figure |
|---|---|
| `python3 benches/logic/logic.py` | 33 cases, failures = 0, unknown_outputs = 0, cpu_min = 2.84 |
| `signoff sim signoff/herqua.toml logic --corner tt` | failures = 0, unknown_outputs = 0, cpu_min = 1.54 |

The tuning tables were made again on e63a187 by the model bench (`make tables`), at each corner's own vmid and preset band. The model bench's cold-start runs of the RTL in CI on 33d341a, on the same parameters, give:

| coldstart.py in the model bench at | tt | slow | fast |
|---|---|---|---|
| lock_us, worst of 243.75, 250 and 256.25 MHz | 14.06 | 14.31 | 14.05 |
| locked asserted after reset, us, worst of the three references | 17.57 | 18.03 | 18.03 |

Locked is asserted about 4 us after the phase error settles, because the default LOCK_WINDOWS of 1 needs one good window after the first one, which still holds the acquisition. With the earlier default of 2 it came 20.2 us after reset at 243.75 MHz.

The fault makes the wrong-sign-while-locked case fail three checks: the oscillator is never switched off, the band moves 0.024 us after the flip, and no search follows a boost.
