# Layout notes

The core's leaf cells are drawn by `layout/korbist_core.tcl`, a Magic script that places the kit's
device generators (sg13g2 MOS, rhigh and cap_cmim) and wires them by explicit coordinates. `make layout`
writes `build/layout/CELL.gds`, and `layout/finish.py` then adds the resistor implant layers that Magic
leaves out. `signoff/korbist_core.toml` checks the cells with the kit's KLayout deck and with Magic and
netgen, and `make rules` measures LU.b and the wide-metal spacing with `layout/rules.py`.

| Cell | Area | DRC | LVS |
|---|---|---|---|
| korbist_chopper_out | 54,867 um2 | no violation | 12 devices and 12 ports match |
| korbist_chopper_in | 3,898 um2 | no violation | 40 devices and 22 ports match |
| korbist_ota | 80,829 um2 | no violation | matches without the four cparasitic wire loads, which can't be drawn |

## Floor plan

- Each cell has its differential axis at x = 0. The P side (or side A) is drawn to the left and the
  N side is its mirror image, so every analog net has a mirrored twin of equal length.
- Every MOS has its own guard ring from the generator (P+ ring for NMOS, N+ ring in the NWell for
  PMOS), tied by Metal1 to a VSS or VDD rail. The worst N+ point is 2.9 um from a tie (LU.b allows 20).
- Source and drain strips reach Metal3 bars through Via2 cuts on the strips. The joined gates leave
  upwards on Metal2 to Metal3 buses.
- In korbist_chopper_in the 80u NMOS and 160u PMOS of each TG are 16 and 32 fingers of 5 um. The
  crossed nets (STHI and STLO, CP and CN) change sides in a channel on the axis: one net of each pair
  on Metal4 and the other on Metal5, with equal lengths.
- In korbist_chopper_out each Rf is six 122.5 um rhigh segments in series (LVS merges them), and Crf
  is four 57.74 um cmim plates in a row, top plates FP FN FN FP from the left, so both nets see two
  top and two bottom plates. FP and FN rise to the array on Metal4 between the middle plates.
- korbist_ota is drawn in rows from VDD down: the VBP current sources (the twelve 1u tail units, the
  two that stay on in test mode nearest the axis, with the test-mode switch on the axis), the input pair
  in two rows, the PMOS switches, cascodes and CMFB pairs, two NMOS rows, and the resistors, capacitors
  and kit inverters at the bottom. Each row has a channel of Metal3 tracks below it, one per net; a terminal
  leaves its device on a Metal3 bar and drops to its track on Metal4, and the tracks of one net in
  different channels are joined by Metal5 risers beyond the ends of the rows: the nets of the input
  pair's channels beyond the pair's rows, the others closer in.
- Every device keeps its schematic's finger count, because the finger width sets the threshold (design
  notes, Layout). The input pair is eight 5-finger units of 10 um by 8 um, A B B A over B A A B with a
  dummy at each end of both rows, so XMIP and XMIN share one centroid. Each stage-1 load is a fixed
  finger next to the axis and a five-finger device beyond it, A and B mirrored about the axis, with a
  dummy finger at the outer end, upper devices in one row and lower devices in the next. The CMFB
  diode's two fingers are of the same width and length, its upper device on the right and its lower
  one on the left.
- Devices on their own wells (pair, switches, cascodes, CMFB pairs, MOS capacitors) take their ring to
  their source's drop; the others are tied to a VDD or VSS rail. The worst N+ point is 2.6 um from a
  tie.
- The bias divider's 1 MOhm units (b = 2) are three 122.785 um rhigh segments each, the CMFB
  degeneration twelve of 122.665 um, and Rz two rppd segments of 80 um. The inverters are the kit's
  sg13g2_inv_1, read from its GDS in read-only mode.

## Extracted wiring

| Net | Estimated load | Extracted (Magic, to ground and coupling) |
|---|---|---|
| INA, INB | 60 fF | 411 fF each |
| FP, FN | 150 fF | 141 fF, 139 fF |
| AP, AN | 10 fF | 65 fF, 66 fF |
| OUTP, OUTN | 20 fF | 49 fF, 47 fF |
| INP, INN of korbist_ota | none | 366 fF, 351 fF |

INA and INB join ten wide TGs, and their strips alone carry most of that capacitance. It loads the
bridge's 2.5 kOhm, so its time constant stays near 1 ns. The OTA's figures come from `signoff extract`
of the present drawing in a scratch copy of the core's configuration that lists the OTA, against its
schematic without the wire loads; 15 fF of AP's lies between it and ZP. Of each
input's 0.36 pF, Magic puts 262 fF between it and the pair's NWell (TAIL) as one capacitor, which we
have not traced to its shapes. TAIL follows the inputs' common mode, so for the signal it loads each virtual ground by
under 1 % of Cin.

## Own rule checks

The kit's deck flags under LU.b only an N+ FET that touches no grown tie at all, and prints no worst
case for either rule, so `layout/rules.py` measures both on the flat GDS:

- LU.b: the largest distance from any N+ active outside an NWell to a contacted P+ tie outside an
  NWell, found by growing the ties until they cover all N+.
- Wide metal: the smallest space beside lines wider than the limit over a parallel run above it, for
  M1.e and M1.f, M2.e to M5.f and TM2.bR.

It exits 1 on a violation and 2 on a missing or unreadable file. `tests/test_rules.py` draws small
cases at test time (`tests/cases/make_cases.py`) that break each rule, and one that passes.

## Extracted channel

With the first input stage, `signoff sim signoff/korbist_core.toml core_gain --corner tt` gave
31.634 V/V with korbist_chopper_out extracted and the other two cells as schematics; with both
choppers extracted that run stopped at 620 us, a chopper edge, with "timestep too small" at the bridge
node bp. With the revised input stage the channel bench ran through at tt with both choppers
extracted (`signoff sim signoff/korbist.toml channel --corner tt`) and read 32.08 V/V, as the
schematics did. The extracted input chopper adds about 0.35 pF to INA and INB.

Magic writes each finger as a device of its own, so the input chopper's 20 TGs came out as 480
devices, and with them the testmode bench's two first runs at ss_cold took 10.8 and 12.5 minutes
(`signoff sim`, seven runs sharing the eight cores). `make extracted` takes
Magic's netlist (`signoff extract` of the core's configuration) and merges the parallel fingers of
each device into one with `layout/merge_fingers.py`: summed width, ng, and drain and source areas and
perimeters summed to their nets; every wiring capacitor is kept. The models configuration names the
merged netlists as the choppers' `extracted` views, and signoff matches them against the schematics
as it does Magic's. With them the testmode runs at ss_cold took 6.6 to 7.3 minutes, and those at
ff_hot and at ff, 27 C, 8.8 to 9.7 minutes (eight runs sharing the cores). The core's configuration
keeps Magic's netlist as it is. In the sign-off run named in the README both configurations ran the
whole channel with both choppers extracted at tt, ss_hot and ff_hot (32.62, 32.22 and 32.72 V/V in
either); at ss_cold the models configuration's run read 31.29 V/V and the core's stopped with
"timestep too small" at 62.6 us (design notes, Benches).
