KEEP design
===========

KEEP draws every cell of the converter with gdstk and writes its SPICE netlist from the same description, so a wrong net shows up in LVS and a wrong size in the device comparison. A cell is a ``Circuit`` (ports, kit devices and instances of our own cells) and a ``Layout`` (gdstk shapes in integer nanometres on the kit's 5 nm grid). The netlist is written by ``make netlists`` into netlist/, and signoff holds the committed files equal to the build.

This page covers the parts built so far (the tech module, the MOS finger arrays, the guard rings, the latch pair, the serpentine resistors, the MIM capacitor arrays, the RC networks, the filter cells, our own layout checks, the detector bit and its trip bench, the start-up cell and its bench, the simulation cost of the converter, and the converter with its thresholds bench) and the rules that the parts still to be built must follow.

Package layout
--------------

The package is split by what a module does, as gLayout (pdk, primitives, components, routing) and gdsfactory (technology, components, routing) split theirs. The folder names are those of the second review's plan: a block is a circuit of the converter, which reads better here than gdsfactory's "components".

.. list-table::
   :header-rows: 1

   * - Folder
     - Modules
     - What a module there does
   * - keep/
     - tech, layout, circuit, build, demo
     - the kit's layers and rules, layout cells, circuits and their netlists, the build of every listed cell
   * - keep/primitives/
     - mos, resistor, capacitor, rings, route
     - draws one kind of kit device, a guard ring or a via stack
   * - keep/blocks/
     - latch, rc, bit, bit_layout, startup, startup_layout, converter, converter_layout
     - a circuit of the converter, or the converter, built from primitives and other blocks
   * - keep/checks/
     - gds, guard_ring, latchup, wide_metal, kit_lvs, kit_pcells, pcell_compare
     - judges built layouts and netlists, and draws nothing of the product
   * - keep/sim/
     - spice, hand, threshold
     - the corners, deck writing and bench editing, one ngspice job in its own folder and jobs in parallel, for signoff-free runs and the studies alike, and the hand calculations (later the stimuli)

tech, layout and circuit import nothing from the folders, and demo and build place primitives and blocks. A primitive imports from keep/ and other primitives, a block also from the primitives, a check from keep/ (build included) and other checks, and sim from keep/. A block's floorplan module takes the nets and sizes from the cell object it is handed, so the schematic module imports the floorplan and never the other way round; tests/test_imports.py fails on any import circle in the package. The checks run as ``python -m keep.checks.guard_ring`` and so on, which the Makefile's targets call.

Technology
----------

Layer numbers are read from the kit's KLayout layer properties (``sg13g2.lyp``) and rule values from the technology files of its PCell library (``sg13g2_tech.json`` and ``sg13g2_tech_mod.json``), both under ``$PDK_ROOT/ihp-sg13g2/libs.tech/klayout``. No layer or rule is typed in by hand. A kit other than ``ihp-sg13g2`` is refused by name, and a missing ``PDK_ROOT``, layer or rule gives an error that names it.

MOS finger arrays
-----------------

An array is one row of fingers of ``sg13_hv_nmos`` or ``sg13_hv_pmos`` sharing diffusion, with a separate dummy island at each end. Even diffusions are sources and run down on Metal1 to a source bar, odd ones are drains and run up to a drain bar. The gates join in a poly bar under the row, and a poly tail passes under the source bar to the gate contact, so no Metal1 crosses another net. Each dummy island has its gates contacted under its own diffusion columns, which tie gate, source and drain to the bulk net B. LVS then matches the dummies as shorted devices on both sides. ThickGateOx covers the whole array, and a PMOS array also carries pSD and its own NWell.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
     - Source of the limit
   * - w (per finger)
     - 0.30 um to 10 um, on the 5 nm grid
     - ``nmosHV_minW``, ``nmosHV_maxW`` and the pmosHV pair
   * - l
     - 0.45 um (nmos) or 0.40 um (pmos) to 10 um, on the 5 nm grid
     - ``nmosHV_minL``, ``nmosHV_maxL`` and the pmosHV pair
   * - fingers
     - 1 to 100
     - ``nmosHV_maxNG``, ``pmosHV_maxNG``
   * - dummies (per side)
     - 0 to 100
     - the same gate limit, since each dummy island is a device of its own

All limits are read from the kit's PCell technology file, and a value past one is refused with an error that names the parameter and the limit. The file does not say whether ``maxW`` bounds one finger or the total, and the kit's PCells enforce none of the maxima; the generator applies it per finger, as it applies ``minW``.

The netlist gives the kit's total width, so an array of two 1 um fingers is written ``w=2u ng=2``. The device has no ``m``.

An array has no tap of its own, so it is always placed in a ring: ``rings.ringed_tile`` inside a block, or ``demo.ringed_array`` for a cell of its own, which is what a user gets. ``MosArray``'s layout refuses to be written alone, with an error that names the cell. Written alone, a two-finger NMOS and PMOS array (1/0.45 and 1/0.4 um, one dummy a side) each failed signoff's lvs (port B open, the body on an untied substrate or a floating well) and drc (LU.b and LU.a) in the probe run, signoff's drc and lvs on a scratch copy of the project with these cells listed, not kept.

Guard rings
-----------

A ring is a closed band of Activ with one row of contacts and Metal1 on top, sized from an inner box and drawn 0.3 um wide by default. The p+ ring carries pSD (0.03 um over the Activ on both sides) and ties the substrate. The n-well ring has n+ taps, and its NWell covers the whole inner box, so the PMOS devices placed inside sit in the ring's own well. Rings are kept outside the ThickGateOx of the devices, at ``TGO_b`` (0.27 um) from it.

The generator's output is tested for closure with KLayout's region operations. The merged Activ is shrunk by half the band width first, so two sides that meet only at a corner do not count as closed, and the hole that remains must hold the inner box.

Latch pair
----------

The latch of the bit is INV2 (VA to OUT) and INV3 (OUT to VA) on the bit's filtered rail, drawn by ``keep/blocks/latch.py`` as the cell ``keep_latch`` with ports VA, OUT, VDD and VSS. The set state is OUT high and VA low. MPD sets it by pulling VA low, and MR clears it by pulling OUT low.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W per finger (um)
     - Fingers
     - L (um)
   * - MP2 (INV2)
     - sg13_hv_pmos
     - 1.00
     - 1
     - 0.40
   * - MN2 (INV2)
     - sg13_hv_nmos
     - 0.30
     - 1
     - 1.50
   * - MP3 (INV3)
     - sg13_hv_pmos
     - 0.30
     - 1
     - 3.00
   * - MN3 (INV3)
     - sg13_hv_nmos
     - 1.00
     - 1
     - 0.45

The pair is skewed so that it comes back set when its supply collapses and recovers. On a ramp from 0 V both NMOS are off and both PMOS see the whole supply. MP2 has 25 times the W/L of MP3, so OUT rises first, and once OUT passes the NMOS threshold MN3 (11 times the W/L of MN2) holds VA at VSS. Before any device conducts, the long gate of MP3 couples OUT to the rail (0.63 of a supply step against 0.46 on VA), so the capacitive side points the same way. A stronger skew (MP3 and MN2 at 4 um) lets ringing of about 2 V set a clear latch at the hot corners, and a weaker one (the plan's first sizes) turns clear with 10 fF on OUT. MP3 is also the device that MPD must beat, and at Vsg = 5.5 V it carries 28.6 uA (tt), so a minimum NMOS has a margin of 10 or more at every corner.

Two rules follow for keep_bit. OUT may carry at most about 10 fF to VSS beyond the latch, because with 20 fF the 10 ns ramp ends clear at ss_cold and ss_cold_high. MR must carry about 0.5 to 0.55 mA to clear the latch with a margin of 2 against MP2 (251 uA at tt and 276 uA at sf, Vsg = 3.3 V) while MPD holds VA low.

The sizes come from the latch study (studies/latch, ngspice on the schematic at the five corners and at sf and fs). Its power-up, collapse and step benches were repeated on the extracted ``keep_latch`` with the same results.

.. list-table::
   :header-rows: 1

   * - Bench (seven corners)
     - Schematic
     - Extracted
   * - Power-up from 0 V in 10 ns, 1 us, 100 us and 1 ms
     - set, 28 of 28
     - set, 28 of 28
   * - Collapse from set to 0 V and to -1.2 V (1 ns fall, 10 ns rise) and to 0 V in 1 us
     - set, 21 of 21
     - set, 21 of 21
   * - +10 % and -10 % steps with 1 us edges, from clear and from set
     - held, 28 of 28
     - held, 28 of 28
   * - Ringing of eq. (1) from clear, Va from -3 V to +4 V
     - clear at every corner
     - not run

Each device sits in its own ring. The NMOS tiles have p+ rings on VSS and the PMOS tiles n-well rings on VDD under one NWell, and each source is tied to its ring on Metal1. The latch devices have no dummies, because the pair is unequal on purpose and nothing in it is matched. Drains and gates go up on Metal2 to vias beside the devices, and the cross-coupling runs on Metal3 in the 3 um gap between the rows.

Serpentine resistors
--------------------

A serpentine is a row of straight ``rppd`` segments side by side, each with a contact head at both ends, joined on Metal1 alternately at the top and at the bottom. LVS then sees resistors in series and no bend rule applies, so the netlist gives every segment the drawn w and l (``XR1 A N1 VSS rppd w=0.5u l=38.5u``). The heads follow the kit's PCell: GatPoly heads 0.43 um long, one contact bar across each head 0.2 um from the body, Metal1 0.05 um past the ends of the bar. One SalBlock covers every body and ends exactly at the 0.2 um contact spacing, and one pSD and EXTBlock box covers everything, 0.2 um beyond the poly at the sides and 0.18 um past the heads. Segments sit 0.18 um apart (``rppd_minPS``). The body terminal is VSS. ``Serpentine`` always draws a p+ ring on VSS, kept 0.31 um (``EXTB_c``) outside the implant, which ties the body and carries the VSS label, so every cell it writes stands alone. Inside an RC network the network's ring serves, and the network takes the serpentine without a ring from ``Serpentine._unringed``, which is not public. That layout refuses to be written as a cell of its own, because nothing in it ties VSS: at the second review two such serpentines (1.075/76.775 um with 6 segments, 0.64/43.46 um with 1) failed signoff's lvs and pex and the kit's LVS deck, while 12 ringed ones passed. The first of those sizes is a test in tests/test_passives.py, ringed and unringed, and in the same probe run it passed signoff's drc and lvs with its ring (6 devices and 3 ports match).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
     - Source of the limit
   * - w
     - 0.5 um to 1 mm, on the 5 nm grid
     - ``rppd_minW``, ``rppd_maxW``
   * - segment length
     - 0.5 um to 1 mm, on the 5 nm grid
     - ``rppd_minL``, ``rppd_maxL``
   * - segments
     - 1 or more
     - none in the kit

The resistance is 260 ohm/sq at ``res_typ`` over w + 12 nm (the kit's subcircuit and its r3_cmc model each add 6 nm) plus a head of 35e-6 ohm m / w at each end of a segment. tests/test_hand_calculations.py holds an ngspice operating point of the netlist to this formula within 0.1 %.

MIM capacitor arrays
--------------------

A MIM array is rows by columns of equal ``cap_cmim`` units 0.6 um apart (``Mim_b``). One Metal5 sheet, 0.6 um beyond every unit (``Mim_c``), is the bottom plate MINUS. Each unit has a grid of Vmim cuts 0.36 um inside it (``Mim_d``), spaced as the kit's PCell spaces them, and one TopMetal1 sheet 0.42 um beyond the cuts is the top plate PLUS. A single unit too small for the 1.64 um TopMetal1 width gets a wider plate, still inside the Metal5. The netlist writes one device per unit, all in parallel and without ``m``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
     - Source of the limit
   * - unit w and l
     - 1.14 um to 1 mm each, on the 5 nm grid
     - ``cmim_minLW``, ``cmim_maxLW``
   * - unit area
     - 1.3 um2 to 5625 um2
     - ``Mim_f``, ``Mim_g``
   * - unit capacitance
     - at most 8 pF at 1.5 fF/um2 and 40 aF/um, on sides grown by 0.01 um as the kit's PCell counts them
     - ``cmim_maxC``, ``cmim_caspec``, ``cmim_cpspec``, ``cmim_lwd``
   * - rows, columns
     - 1 or more
     - none in the kit

The capacitance is 1.5 fF/um2 of area plus 40 aF/um of perimeter per unit at ``cap_typ``, and tests/test_hand_calculations.py holds an ngspice AC run of the netlist to it within 0.1 %.

RC networks
-----------

An RC network is a serpentine from a start port to an end port and one or more MIM arrays whose top plates sit on the end node, all inside one p+ ring on VSS. The bottom plates go to the start port or to VSS, never to the end node, because the Metal5 plate has the larger parasitic capacitance to the substrate. The end head runs on Metal1 to a via stack up to a TopMetal1 band across the top plates. A bottom plate on VSS is reached by a stack on the ring, and one on the start port by a Metal2 track under the cell.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Resistor
     - Capacitors
     - Time constant
   * - keep_rc_bit
     - VDDK, VX, VSS
     - RX, 26 segments of 0.5/38.5 um, 512.0 kohm
     - CX, 2 x 2 units of 18.2/18.2 um, 2.00 pF to VSS
     - RX CX = 1.02 us

The values are the hand formulas above at ``res_typ`` and ``cap_typ``. keep_rc_bit is the RX and CX that keep_bit places. The filter cells below are RC networks too, with a second capacitor on the start port.

Filter cells
------------

Bit k draws its rail VDDK from VDD through the filter ``keep_filterk`` (``filter_network(k)`` in keep/blocks/rc.py): RFk in parallel with C1k from VDD to VDDK, and C2k from VDDK to VSS. Every top plate sits on VDDK, and the bottom plates go to VDD (C1k) or VSS (C2k). At the ring frequency RFk carries under 1 % of the current, so VDDK follows VDD by ak = C1k / (C1k + C2k + Cpk), and the low-pass branch adds (1 - ak) / (ak omega tauFk) to the first lobe, with tauFk = RFk (C1k + C2k + Cpk). The ladder is ak = 0.9 / 1.65^(k - 1).

Cpk is the capacitance from VDDK to VSS that the drawn filter and the bit add. It was taken from the extracted cells at tt, as C1k / ak - C1k - C2k with ak from ``benches/filter_ratio.sp`` (each extracted filter loaded by an extracted keep_bit, AC at 50 MHz) and C1k and C2k by the hand formula. C2k was then cut by Cpk: ``mim_side`` gives the unit side that makes C1k (1 - ak) / ak - Cpk, and tests/test_filters.py holds each C2k unit to it. Two passes were needed, because the filter's own wiring moves a little with C2k. Bit 1 was sized with the 48.9 fF of the first pass, and the 0.4 fF less that its cell now reads moves a1 by 0.01 %.

.. list-table::
   :header-rows: 1

   * - Bit
     - RFk
     - C1k (to VDD)
     - C2k (to VSS)
     - Cpk (fF)
     - ak
     - tauFk (ns)
     - tauF term
   * - 1
     - 137.8 kohm, 7 x 0.5/38.5 um
     - 2 x 3 units of 18.2 um, 2.999 pF
     - 1 unit of 13.715 um, 0.284 pF
     - 48.5
     - 0.9001
     - 459
     - 0.08 %
   * - 2
     - 137.8 kohm, 7 x 0.5/38.5 um
     - 2 x 2 units of 18.2 um, 1.999 pF
     - 2 x 2 units of 16.36 um, 1.616 pF
     - 49.8
     - 0.5454
     - 505
     - 0.53 %
   * - 3
     - 137.8 kohm, 7 x 0.5/38.5 um
     - 1 x 3 units of 18.2 um, 1.499 pF
     - 2 x 3 units of 18.15 um, 2.982 pF
     - 54.4
     - 0.3305
     - 625
     - 1.03 %
   * - 4
     - 137.8 kohm, 7 x 0.5/38.5 um
     - 1 x 2 units of 18.2 um, 1.000 pF
     - 2 x 4 units of 18.05 um, 3.933 pF
     - 56.1
     - 0.2004
     - 688
     - 1.85 %

The figures are from the sizing run of studies/filter (``studies/filter/sizing.py``, signoff sim of the filter_ratio bench on the cells of this version, with the bits still at the balance point of the earlier bench; section Extracted ratios). ak and tauFk include Cpk. The tauF term stays under the 2.5 % that we aim at, and RFk lies in the plan's range of 100 to 250 kohm. tauF4 is 0.69 us, so the start-up cell's hold of 5 tauF4 is 3.4 us at tt.

About 20 to 25 fF of Cpk is the bit (the bench's ``bit_loadk`` figures, 0.35 to 0.74 % of ak at tt) and the rest the filter's serpentine and VDDK wiring. The bit's part grows by about half at ff_hot, while the MIM falls by 10 % with ``cap_bcs``, so Cpk weighs more there. The first sizing, with 1.5 to 3 pF in each filter, read ak 0.9 to 1.1 % low at ff_hot (a2 -1.14 %, a4 -1.01 %). The capacitors were then grown to 3.3 to 5 pF, which brings the worst corner to -0.62 %. Cpk is 17 % of C2 in bit 1 and under 3.1 % in the others, so bit 1 depends most on it.

Extracted ratios
~~~~~~~~~~~~~~~~

signoff runs the filter_ratio bench on the extracted cells at every corner, and rows of our own hold each ak within 1 % of its target and each adjacent ratio between 1.60 and 1.70. They are stretch rows, printed and gating nothing.

Each bit sits in the state it holds during a zap, clear with RST low. A plain operating point would hold each latch at its balance point (VDDK 2.27 V and 8.5 uA a bit at tt), and with RST held high it does not converge in ``op``. The bench therefore takes its operating point from ngspice's transient operating point (``optran 0 0 0 100n 20u 0``, no Newton attempts first): 20 us from 0 V with every source at its final value. RST follows the supply step through 10 pF and falls back through 100 kohm (1 us), as keep_startup holds it at power-up, so every latch is cleared and then left alone, and RST is 0 V and AC ground at the AC point. With the trapezoidal rule the last point of that transient still rang at ss_cold_high, so the bench integrates with Gear. signoff notes the transient fallback for this bench. Binding rows of our own read the state at the AC point: VDD - VDDK of each bit at most 10 mV and no bit with Q above half VDD at the five corners, and the VDD current of the whole bench at most 1 uA at tt. The figures here are from the signoff run of this version.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest VDD - VDDK (uV)
     - VDD current (nA)
     - Bits set
   * - tt
     - 7.0
     - 0.12
     - 0
   * - ss_cold
     - 37.4
     - -
     - 0
   * - ff_hot
     - 117.9
     - -
     - 0
   * - ss_cold_high
     - 56.7
     - -
     - 0
   * - ff_hot_low
     - 97.7
     - -
     - 0

tests/test_filter_bench.py runs the bench on the schematic cells at tt. A load on VDDK2 and one on VDD give the drop and the current that Ohm's law gives with RF2 by the hand formula, within 2 % and 1 %, on both sides of each bar. Without the RST pulse all four bits power up set. The planted patch tests/faults/filter_rst_tied.patch ties the RST of bit 2 to 0, and signoff's fault filter_rst_tied shows the bits-set row failing on it. The VDD - VDDK row of bit 2 does not: its latch powers up set, as it is skewed to, and a set latch draws no current (3.1 uV at tt in signoff's run of the fault, with bit 2 set at all five corners). A latch stays at its balance point only in a bare ``op``, which this bench no longer takes, so that row cannot see this patch. The case stays in as a listed miss (keep:fault:filter_rst_tied_rail).

In the clear state the bit loads VDDK more than at its balance point: the latch PMOS on VA is on and ties the VA node's capacitance to VDDK, so bit_loadk reads 0.76 % to 1.16 % at tt against 0.35 % to 0.74 % before, and ak reads 0.2 % to 0.6 % low. Cpk was sized at the balance point, so the filters are not re-centred yet. The rows hold with 0.37 % to spare at ff_hot, and a set bit reads a2 0.031 % above a clear one at tt (the same fault run).

.. list-table::
   :header-rows: 1

   * - Corner
     - a1
     - a2
     - a3
     - a4
     - a1/a2
     - a2/a3
     - a3/a4
   * - tt
     - 0.8964 (-0.40 %)
     - 0.5432 (-0.41 %)
     - 0.3293 (-0.39 %)
     - 0.1996 (-0.39 %)
     - 1.6502
     - 1.6495
     - 1.6501
   * - ss_cold
     - 0.8981 (-0.21 %)
     - 0.5442 (-0.24 %)
     - 0.3298 (-0.23 %)
     - 0.1999 (-0.24 %)
     - 1.6504
     - 1.6499
     - 1.6502
   * - ff_hot
     - 0.8944 (-0.63 %)
     - 0.5420 (-0.63 %)
     - 0.3287 (-0.57 %)
     - 0.1992 (-0.56 %)
     - 1.6500
     - 1.6490
     - 1.6499
   * - ss_cold_high
     - 0.8980 (-0.22 %)
     - 0.5441 (-0.24 %)
     - 0.3298 (-0.24 %)
     - 0.1999 (-0.25 %)
     - 1.6504
     - 1.6499
     - 1.6502
   * - ff_hot_low
     - 0.8945 (-0.61 %)
     - 0.5421 (-0.61 %)
     - 0.3287 (-0.55 %)
     - 0.1993 (-0.55 %)
     - 1.6500
     - 1.6491
     - 1.6499

Layout
~~~~~~

Each filter is one RC network in its own p+ ring on VSS. The serpentine lies under the MIM plates, because no rule of the kit's deck relates MIM or its Metal5 plate to the layers of an rppd, and signoff's drc and the kit's LVS deck pass with it there. The end head then leaves on Metal2 over the serpentine to a via stack left of the plates, so the serpentine needs an odd number of segments to keep its end head at the top, away from the Metal2 of the start route. The generator refuses an even count under the plates.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area, serpentine under the plates (um2)
     - Area, serpentine beside them (um2)
     - Saved
   * - keep_filter1
     - 3450
     - 3712
     - 7.1 %
   * - keep_filter2
     - 3485
     - 3748
     - 7.0 %
   * - keep_filter3
     - 5290
     - 5552
     - 4.7 %
   * - keep_filter4
     - 5270
     - 5532
     - 4.7 %

The first column is signoff's area figure for the cells as built. The second is the bounding box of the same filter drawn with ``under=False``, which is not a signoff cell. The serpentine is only 4.8 um wide, so the saving is small.

Threshold hand calculation
~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan's formula gives the threshold of bit k as Tk = Vtrip x peak(1) / peak(ak), where peak(a) is the largest positive excursion of VDDK - VX per volt of Va on the reference stimulus (50 MHz, D = 2.62e7 /s, phase zero), VDDK = a v + (1 - a) LP_tauF(v) and VX = LP_tauX(VDDK). Vtrip is the bit's own trip with VDDK on VDD, that is the typical trips of ``benches/bit_typical.sp``, so peak(1) carries the droop that RX CX gives the bit alone. ``keep/sim/threshold.py`` writes the response in closed form: the forced part H(s) exp(s t) with s = -D + j omega, plus the residues at the poles -1/tauF and -1/tauX, read on a 2 ps grid over three periods. A positive ring trips on its first lobe. A negative ring trips on its second lobe, half a period later, and there the low-pass term lowers the peak, so it raises Tk ak above Vtrip.

The formula is compared, for each filter and both polarities, with an ngspice run of the filter's schematic (``filter_network(k)``) loaded by RX and CX only (``bit_rc()``), at res_typ and cap_typ, on the reference stimulus at Va = +1 V and -1 V from V0 = 3.3 V with a 20 ps step. The hand inputs are those of the schematic: C1k, C2k and RFk by the hand formulas, and as Cpk only the body capacitance of the rppd bars in the kit's model, which the RF and RX lines load VDDK with at 50 MHz. That is why a1 reads 0.9048 here against 0.9001 in the extracted cells. The two must agree within 0.8 %. The formula leaves out the current that RX draws from VDDK and takes the body capacitance of the rppd lines as a lumped estimate, and the two together put ngspice +0.01 % to +0.38 % above it.

.. list-table::
   :header-rows: 1

   * - Bit
     - a
     - tauF (ns)
     - Peak +, hand
     - Peak +, ngspice
     - Peak -, hand
     - Peak -, ngspice
   * - 1
     - 0.9048
     - 456.8
     - 0.79466
     - 0.79477 (+0.014 %)
     - 0.61527
     - 0.61758 (+0.376 %)
   * - 2
     - 0.5477
     - 503.1
     - 0.48313
     - 0.48333 (+0.041 %)
     - 0.36986
     - 0.37116 (+0.351 %)
   * - 3
     - 0.3316
     - 623.1
     - 0.29395
     - 0.29422 (+0.093 %)
     - 0.22214
     - 0.22280 (+0.295 %)
   * - 4
     - 0.2007
     - 686.4
     - 0.17929
     - 0.17951 (+0.119 %)
     - 0.13270
     - 0.13306 (+0.271 %)

tests/test_threshold.py holds each of the eight peaks to ngspice and plants three errors in the hand peak against the same ngspice runs. A factor of 2 and C1k and C2k swapped fail at every bit and polarity. A low-pass term of the wrong sign fails at bits 2 to 4, but at bit 1 it moves the peak by 0.15 %, inside the tolerance, because at a1 = 0.9 the term is under 0.1 % of the peak. That case stays in as a listed miss on signoff/pending (keep:check:threshold_sign_bit1). The closed form is also held within 1e-6 to a Runge-Kutta integration of the same two low-passes, with tauF apart from tauX and equal to it.

With the sized filters (ak and tauFk of the table in Filter cells, with the Cpk of the extracted cells) and the typical trips of keep_bit, the formula gives the converter's thresholds at tt:

.. list-table::
   :header-rows: 1

   * - Bit
     - ak
     - tauFk (ns)
     - Tk positive (V)
     - Tk negative (V)
   * - 1
     - 0.9000
     - 459
     - 1.331
     - 1.724
   * - 2
     - 0.5454
     - 505
     - 2.186
     - 2.865
   * - 3
     - 0.3305
     - 625
     - 3.590
     - 4.766
   * - 4
     - 0.2004
     - 688
     - 5.876
     - 7.965

Both tables are printed by ``python -m keep.sim.threshold --run FOLDER`` on this version (the threshold run of 2026-12-24). The thresholds bench bisects the same figures on the extracted converter (section Converter, Second simulation).

Detector bit
------------

``keep_bit`` (``keep/blocks/bit.py``, floorplan in ``keep/blocks/bit_layout.py``) is the detector of one bit. RX charges VX from the bit's filtered rail VDDK through CX, so VX sits at the mean of VDDK. INV1 compares the two. When VDDK rises above VX by more than the trip level, MP1 pulls VG up against the pull-down, MPD pulls VA low and the latch sets. MR clears the latch while RST is high, and a two-inverter buffer on the global VDD drives Q from OUT, so a load on the pin never reaches the latch.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Function
   * - VDDK
     - supply
     - the bit's filtered rail: RX, INV1 and the latch
   * - VDD
     - supply
     - the global 3.3 V supply of the output buffer
   * - VSS
     - ground
     - every p+ ring, MIM bottom plate and rppd body
   * - RST
     - input
     - high clears the bit through MR
   * - Q
     - output
     - high when the bit is set

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Size
     - Nets (drain, gate, source)
   * - RX
     - rppd
     - 26 segments of 0.5/38.5 um, 512 kohm
     - VDDK to VX
   * - CX
     - cap_cmim
     - 2 x 2 units of 18.2/18.2 um, 2.00 pF
     - VX to VSS
   * - MP1 (INV1)
     - sg13_hv_pmos
     - 2/0.45 um
     - VG, VX, VDDK
   * - PD (INV1 pull-down)
     - rppd
     - 5 segments of 0.5/25 um, 64.2 kohm
     - VG to VSS
   * - MPD
     - sg13_hv_nmos
     - 1/0.45 um
     - VA, VG, VSS
   * - MR
     - sg13_hv_nmos
     - 2 fingers of 1/0.45 um
     - OUT, RST, VSS
   * - MPB1, MNB1
     - sg13_hv_pmos, sg13_hv_nmos
     - 0.6/0.4 um, 0.3/0.45 um
     - OUTB, OUT, VDD and VSS
   * - MPB2, MNB2
     - sg13_hv_pmos, sg13_hv_nmos
     - 2/0.4 um, 1/0.45 um
     - Q, OUTB, VDD and VSS
   * - latch
     - keep_latch
     - as in Latch pair
     - VA, OUT on VDDK

RX CX is 1.02 us at ``res_typ`` and ``cap_typ``. ``keep_rc_bit`` is the same network as a cell of its own. The resistances are the hand formula of the serpentine section.

The pull-down is an rppd resistor rather than the long NMOS of the first plan. The long NMOS weakens when hot just as the PMOS threshold falls, so both move the trip the same way. A resistor keeps its value, and at the same trip it spreads about half as much. The sizes come from the trip study (studies/bit), which took the lowest trip whose deviation from tt stays within the +-15 % that the spread budget gives Vtrip at every corner and at sf and fs. In its schematic run the bit trips at Va = 1.17 V (positive) and 1.51 V (negative) at tt, within -14.8 % and +10.5 %, and the extracted cell at 1.20 V and 1.54 V, within -14.2 % and +10.5 % (runs schematic and extracted of studies/bit). The negative trip is higher because a ring that starts downwards first rises above V0 half a period later, when the envelope has fallen to 0.77. MPD carries 32 to 54 times the current of MP3 at the rail peak of the trip, and MR 3.9 to 5.4 times that of MP2 while MPD holds VA low (limit 2 for both).

Layout
~~~~~~

Every transistor sits in its own ring, drawn by the same tile as the latch: a p+ ring on VSS for each NMOS, an n-well ring on VDDK for MP1 and one on VDD for each buffer PMOS. The pull-down serpentine keeps its own p+ ring, and RX and CX sit in the ring of ``keep_rc_bit``. The NMOS devices stand in a row on a Metal1 VSS rail, with the pull-down column at the left. MP1, the latch's PMOS and the buffer's PMOS stand in a row above, under a VDDK rail and a VDD rail. The latch is placed so that its own OUT and VA lines on Metal3 lie level with the bit's tracks, and the bit extends them.

Signals run on Metal2 columns from each gate and drain up or down to Metal3 tracks between the rows (OUT, VA, VG and VX left of the latch, OUT, OUTB and Q right of it), and RST on a track below the VSS rail. Two columns of different nets that overlap in height must lie at least 0.45 um apart, which keeps Metal2 and Via2 spacing with a margin. MP1 and each buffer PMOS move right from their first place in 100 nm steps until their columns clear those of the NMOS row below. Two columns of one net closer than that are joined on Metal2 over their common height, and the second Via2 is left out where it would sit within the via spacing of the first. A clash that is still left is refused with an error that names both device pins and the size to change. A ring that ends short of its rail joins it across its whole width where the slit between them would be narrower than the Metal1 space. The three size sets of tests/cases/bit_sizes.toml, drawn at random and refused by the earlier form of these rules, now build and pass signoff's drc, lvs and pex from the probe configuration beside them (tests/test_bit_sizes.py). Without the ring join, signoff's drc found a Metal1 notch (M1.b) in rbit_07. With these rules the buffer PMOS of keep_bit sit 0.4 um further left than before, and the trips are unchanged (section Trip bench). RC sits above the rows. VX comes down from its end stack on Metal4, VDDK from its start head to the VDDK rail on Metal2, and its ring reaches the VSS rail on Metal2 left of the rows. The pins (VDDK, VDD and VSS on the Metal1 rails, RST and Q on Metal3) are labelled in the top cell. The cell is 4226 um2, and RC takes 2747 um2 of it.

OUT carries 8.95 fF of wiring capacitance in the extracted bit against 4.49 fF in the extracted latch alone, so the bit adds 4.5 fF of wiring plus MR's drain and the gates of MPB1 and MNB1 (0.38 um2), about 7 fF in all, below the 10 fF that the latch takes. A set bit whose supply collapses to 0 V or to -1.2 V and returns (1 ns fall, 10 ns at the bottom, 10 ns rise) comes back set at all seven corners, on the schematic and on the extracted cell (studies/bit, collapse).

Trip bench
~~~~~~~~~~

``benches/bit_trip.sp`` is the bench that signoff runs on the extracted bit, at the five corners and for 30 mismatch samples at tt. It is the core of the converter's thresholds bench. One source rings VDD and VDDK together with the reference stimulus. RST is high from t = 0 and released 2 us before the ring, and Q is read at the ring start, 15 us after it, and 2 us after a closing 1 us RST pulse. Per polarity the bench bisects Va in log amplitude from 0.6 to 1.6 times the typical trip in ``benches/bit_typical.sp``, 7 steps in one ngspice run with alterparam and reset, and simulates a bracket end only when all 7 steps went one way. A bit set at the lower end prints half that end, and a bit clear at the upper end twice it. The bench prints trip_pos and trip_neg (the centre of the last interval, which is 0.77 % wide), both ends of each interval, each deviation from the typical, and codes_wrong, which counts a bit set at the ring start or after the clearing pulse and a late read between the levels.

PSP gives ngspice no useful truncation error and a sine source adds no breakpoints, so the bench forces the step with a pulse source whose edges put a breakpoint every 0.8 ns over the first two periods of the ring (38.4 ns), with tmax 500 ns elsewhere. A transient then takes 343 time points. Against marks every 0.2 ns this moves the trip by at most 0.07 % at the five corners, and without marks the positive trip is lost (studies/bit, runs steps and steps_fine). Tests run the bench on an ideal stand-in whose trip follows by hand from the peak of the ring (0.8803 of Va on the first lobe, 0.6774 half a period later), including bits just past both bracket ends.

In ``signoff run`` the extracted bit trips within -14.3 % and +10.3 % of the typical 1.1985 V (positive) and 1.5499 V (negative), and mismatch gives a mean and 3 sigma within -2.7 % and +2.0 % at tt. Before the buffer PMOS moved (section Layout), the same rows read -2.3 % and +1.8 %. The extraction now lists the same devices in another order, so the fixed seeds give each device other mismatch draws; the corner trips did not move. These figures stand on stretch rows of our own (keep_bit_spread_pos and _neg at +-15 %, keep_bit_mismatch_pos and _neg at +-4 %, keep_bit_codes at 0), which gate nothing, because the specification's own rows on the converter stay the gate. A plain sweep of 20 amplitudes at a uniform 0.1 ns step agrees with the bench's intervals at tt, and the schematic bit with MPD at 0.3/6 um reads +31.6 % to +45.4 % at the five corners.

The bench runs 14 transients on the bit in about 3 s on one thread. Four bits on one ring take about 1 s a transient, so a converter thresholds run of 56 transients comes to about 57 s for the bits alone and 69 s to 81 s with a start-up cell of 10 to 20 MOS, over the 60 s bar. The KLU solver and alter on the source in place of alterparam and reset bring it to 43 s to 61 s, and the converter's bench takes them only after the same step and mismatch runs. studies/bit/README.md gives the tables and names each run.

Kit LVS deck
------------

Besides signoff's LVS, every cell is run through the kit's own KLayout deck (``run_lvs.py`` in deep mode) by ``make kit-lvs``. That deck reads kit devices only from element lines, so an ``X`` line naming ``sg13_hv_nmos`` is no device to it and the compare fails without a message. ``keep/checks/kit_lvs.py`` therefore writes a second view of each cell from the same ``Circuit``, flat, with ``M``, ``R`` and ``C`` lines in the kit's pin order and every device named by its path (``MX1.M1``, ``RR.R1``). The forms below were tried on the 15 MOS cells with KLayout 0.30.8.

.. list-table::
   :header-rows: 1

   * - View given to the deck
     - Cells with dummies (10)
     - Cells without dummies (5)
   * - our subcircuits kept, dummies kept
     - FAIL
     - PASS
   * - our subcircuits kept, dummies left out
     - FAIL
     - PASS
   * - flat, dummies kept (the view we write)
     - PASS
     - PASS
   * - flat, dummies left out
     - FAIL
     - PASS

An array cell has no bulk tap of its own, and its dummy islands join only through the ring of the cell above, so its extracted cell has more pins than our four and deep mode cannot pair the two. With no subcircuit of ours to pair, the deck flattens the layout side and compares every device at the top. The deck keeps every dummy on the layout side, so the view keeps them too, and leaving one out fails. ``run_lvs.py`` exits 0 whether or not the netlists match, so a cell passes only when its single outcome line reads "Comparison mode: PASS (netlists match)." and the extracted netlist exists. The deck joins series rppd segments and parallel cmim units before it compares, so it holds the total length and the unit count, and the PCell comparison below holds each device.

PCell comparison
----------------

``make pcell-compare`` holds every device of every cell to its twin, the kit's SG13_dev PCell of the same kind drawn with the same parameters (nmosHV, pmosHV, rppd with b = 0, cmim) in ``klayout -zz -r`` with the kit's technology. Both layouts are extracted by the kit's deck, and one line per device gives the layout value and the twin value of w, l and ng for MOS and of w and l for rppd and cmim. A difference, a device missing on either side or an extra one fails, and so does a run that does not finish.

The deck's default extraction joins the fingers of a MOS and reports no finger count, and it merges series rppd segments and parallel cmim units. Our layout is therefore extracted twice, once as the deck does by default, for the joined MOS width, and once with ``--no_simplify``, which keeps every finger, segment and unit apart. ng is the number of parallel fingers in the second extraction, and their widths must add up to the first. The two runs number unnamed nets apart (a net called $6 in one can be $7 in the other, and which of two nets labelled B gets B$1 can change), so a joined MOS is found from its fingers by the names without that number, and where that leaves several alike, they pair in order of width. The kit's MOS PCells leave each finger's gate unconnected, so the deck never joins a twin's fingers, and its fingers are counted and their widths added the same way. Extracted devices are paired with ours by their nets, not by their sizes, so a wrong size shows as a difference. The kit's PCells draw broken devices without an error in a few cases (a finger under 0.3 um that is no multiple of 10 nm, and rppd bends with a wide poly space), and such a twin is refused by name.

Every device of the 30 cells matched its twin (the clean-clone CI run of this version, 0 failed), and an array of two 10 um fingers is drawn by the kit's PCell as w = 20 um with ng = 2, since the PCell enforces no maximum.

Start-up cell
-------------

``keep_startup`` (``keep/blocks/startup.py``, floorplan in ``keep/blocks/startup_layout.py``) makes RST for the four bits. It runs from its own rail VDDS, fed from VDD through RS and held by CS (0.90 us at tt), so a ring on VDD moves VDDS by tens of millivolts and no node of the cell has a junction to the raw rail. A beta multiplier in weak inversion gives a reference current of 50 nA at tt. The level detector is a long and a short PMOS diode into a copy of that current: DET rises once VDDS carries both diode drops, and PG goes high. Once PG is high, MPH shorts the short diode, so the falling trip lies below the rising one. The hold timer is CT, charged to VDDS while PG is low and discharged through RT once it is high; INV7 with the feedback MNF turns TD high when VT crosses its threshold. CLEAR passes through an RC filter into a Schmitt trigger: two inverters, whose output switches a weak keeper on the first one's output, so the keeper that holds that node moves the input's trip away from it. RST is TDB or CLR, driven by a NOR and an inverter, and MNPD, a copy of the reference current, also holds it low. Every serpentine is drawn in long segments, because the extraction gives each segment a device and a floating body net of its own and the simulation's cost grows with their count (section Simulation cost of the converter).

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Function
   * - VDD
     - supply
     - the global 3.3 V supply; it reaches only RS
   * - VSS
     - ground
     - every p+ ring, MIM bottom plate and rppd body
   * - CLEAR
     - input
     - high for 1 us or longer raises RST; 100 ns or less is ignored
   * - RST
     - output
     - high while the supply is below the rising trip, for the hold after it, and while CLEAR is high

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - Sizes
   * - rail
     - RS, CS
     - 1 segment of 0.5/192.5 um, 97.9 kohm; 2 units of 55/55 um, 9.09 pF
   * - reference
     - MN1, MN2, MP1, MP2, RREF
     - 1/2 um, 1/2 um, 2/2 um, 4 fingers of 2/2 um; 15 segments of 0.5/192.5 um, 1.47 Mohm
   * - start-up
     - MCK, MS1, MS3
     - PMOS 5/10 um as the capacitor from VDDS to SU, 0.3/0.45 um, 1/2 um
   * - detector
     - MPD1, MPD2, MPH, MN3
     - 0.3/10 um, 2/0.4 um, 1/0.4 um, 0.5/2 um
   * - sense
     - MN4, MP4, MP5, MN5
     - 1/0.45 um, 0.5/2 um, 0.3/2 um, 0.3/2 um
   * - timer
     - RT, CT, MP6, MN6, MP7, MN7, MNF, MP13, MN13
     - 21 segments of 0.5/192.5 um, 2.06 Mohm; 64/64 um, 6.15 pF; 1/0.4, 0.3/0.45, 0.3/10, 0.3/10, 0.3/2, 0.3/2, 0.3/2 um
   * - CLEAR
     - RC, CC, MP8, MN8, MPK, MNK, MP9, MN9
     - 3 segments of 0.5/166.85 um, 255 kohm; 30/30 um, 1.35 pF; 0.6/2, 0.3/2, 0.3/10, 0.3/10, 0.3/0.4, 0.3/0.45 um
   * - RST
     - MP10, MP11, MN10, MN11, MP12, MN12, MNPD
     - 0.3 um wide, l 0.4 (PMOS) and 0.45 um (NMOS); MNPD 1/2 um, gate on X

Every bulk sits on its source: the NMOS on VSS, the PMOS on VDDS or, in a stack, on a well of its own (A, RS, M). Resistances and capacitances are the hand formulas of the serpentine and MIM sections.

Three detectors were compared on the schematic (studies/startup, run candidates): a PMOS diode stack into a long-channel NMOS sink with its gate on VDDS, which never trips because the sink draws 1 to 2 uA; a PMOS-threshold detector with feedback, which draws about 1 nA but has no falling trip; and the referenced stack drawn here, whose trips are 1.39 V to 2.17 V rising and 1.15 V to 1.58 V falling over the five corners, at 119 to 246 nA. Both trips lie below 2.67 V with at least 0.50 V of margin and above 0.3 V, the lowest dip at which the bit's latch keeps either state (run retention). The study's README gives the tables and the reasons.

Layout
~~~~~~

One row of ringed devices, NMOS left and PMOS right, stands on a Metal1 VSS rail. Each gate, drain and n-well ring rises on a Metal2 column to a Metal3 track of its own net above the row, with the bit's column rules (section Detector bit, Layout). The three RC networks (rail, timer, CLEAR filter) sit above the tracks with their serpentines partly under their plates, and the ringed serpentine RREF beside them; the floorplan can also hang ringed serpentines below the rail. Each of their terminals drops to its track on Metal4, which nothing else in the cell uses. A passive moves right in 100 nm steps until its drops lie 1 um from every other, and one that finds no place within 100 um is refused. The pins VDD and CLEAR are labelled on the start heads of the rail and filter networks, VSS on the rail and RST on its track. The cell is 252.5 by 221.5 um, 55,945 um2, above the plan's 6,000 um2: its serpentines and networks lie side by side, and the segments of 192.5 um make them tall. With 38.5 um segments it was 32,350 um2. That budget stands as a pending row (keep:budget:startup_area). It passes signoff's drc, lvs and pex, the kit's LVS deck, the PCell comparison and our guard-ring, LU.b and wide-metal checks.

Bench
~~~~~

``benches/startup.sp`` runs on the extracted cell at the five corners with the VDD ramp as a parameter, 1 us and 1 ms in signoff. After the 1 us ramp one transient holds the ramp, a 100 ns and a 1 us CLEAR pulse, CLEAR held high for 20 us, a -10 % and a +10 % line step with 1 us edges, the reference ring at 1.6 times the bit 4 thresholds of the threshold hand calculation (9.40 V positive and 12.74 V negative), and a power cycle of 20 us at 0 V and a second ramp. After the 1 ms ramp it holds the ramp, the hold and the power cycle, since the CLEAR, line-step and ring rows are judged after the 1 us ramp. A 1 V step into keep_rc_bit and keep_filter4 in the same deck measures RX CX and tauF4 at each corner. The bench uses the KLU solver and 10 fA abstol: with the default solver or the trip bench's 0.1 fA some runs stopped at a switching edge with 'timestep too small' (studies/startup, section Bench settings).

The step ceiling follows the events. The quiet stretches run at 1 us. Breakpoint trains hold the step to ramp/200 and at most 200 ns on the ramps, to 40 ns over the 20 us after a 1 us ramp (where RST is released), 50 ns over the RC steps, 20 ns over the CLEAR edges, 5 ns over the 1 us line-step and power-down edges and 1 ns over ten periods of each ring. Each train is a pulse with equal rise, top and fall, because a pulse with no top, as the earlier marks had, sets no train (tests/test_startup_bench.py), which left the earlier bench at its 20 ns ceiling throughout. The cell's own edges on a ramp (the detector's trip, the timer's snap and the release) fall at times that no train can follow, and at a 1 us ceiling over the 1 ms ramp 4 of the 5 slow decks stopped at the release; 200 ns is the ramp's ceiling at which all ran through (section Simulation cost of the converter).

The figures below are from ``signoff sim signoff/converter.toml startup --samples 0 --at ramp=1u,1m,10u,100u`` on this version. rst_missed and cycle_missed are 0 at every corner and ramp, clear_short, clear_long, zap_fired and step_fired are 0 at every corner after the 1 us ramp, and all eleven stretch rows of keep_startup hold.

.. list-table::
   :header-rows: 1

   * - Corner
     - Release, 1 us ramp (us)
     - Release, 1 ms ramp (us)
     - Release over 5 RX CX or 5 tauF4
     - Static current (nA)
     - Rail drop (mV)
   * - tt
     - 10.82
     - -403.1
     - 2.05
     - 165.2
     - 22.3
   * - ss_cold
     - 15.66
     - -207.0
     - 2.48
     - 118.7
     - 17.4
   * - ff_hot
     - 7.07
     - -586.3
     - 1.61
     - 246.2
     - 30.5
   * - ss_cold_high
     - 12.91
     - -346.4
     - 2.05
     - 131.0
     - 19.4
   * - ff_hot_low
     - 8.62
     - -494.4
     - 1.97
     - 230.7
     - 28.4

A negative release is one before the end of the slow ramp. The rail drop is VDD - VDDS with RST held high, the cell's largest static current. The rail drop was 97 mV to 124 mV with RPD, which drew 1.2 uA at 3.63 V where MNPD draws about 50 nA. Switching edges of the NOR and driver draw short dips of up to 0.43 V (ff_hot) from CS, which no row holds and which leave VDDS 2.0 V above the falling trip. The 10 us and 100 us ramps, outside CI, release at 0.47 us to 12.59 us and at -48.72 us to -9.92 us, with every flag 0.

By hand (``studies/startup/hold.py``), the release after a 1 us ramp at tt is the rail's lag to the rising trip, 0.27 us, plus RT CT ln 2 = 8.77 us, 9.04 us in all, against the bench's 10.82 us (+19.7 %, within the 25 % that fails a factor of 2). In the earlier extracted cell the hold itself, from PG to TD, was 8.86 us, and the rest a later trip on the fast ramp, at VDDS = 2.40 V.

On one thread at tt the deck takes 4.6 s for the 1 us ramp (5927 time points) and 12.1 s for the 1 ms ramp (19004 points), against 16.1 s and 9.1 s with the earlier cell and its 1 us ceiling on the ramp, and 25.5 s and 277 s at a 20 ns ceiling throughout, all on the extracted cell. The converter's powerup bench will run the slow ramp with four bits beside the cell.

Simulation cost of the converter
--------------------------------

keep_converter's thresholds bench runs 56 transients a run on the extracted cells, and the plan gives each 1 s at tt on one thread. ``studies/converter/cost.py`` writes one such transient on signoff's extracted filters, bits and start-up cell, wired as the converter will be, with the bench's stimulus and reads, and times it for each way of finding the initial state and each step ceiling (studies/converter).

How the operating point is found. Each transient starts from an operating point that converges in ``op``, with no fallback: nodesets put the start-up cell in its settled state (reference running, supply good, hold over, RST high from CLEAR) and every latch clear, and abstol is 1 pA. Both are needed. At the start-up and filter benches' 10 fA every fallback fails and ngspice finds the state only in its transient operating point, with nodesets or without; at 1 pA without nodesets it still needs dynamic gmin stepping. With both, Newton converges in 15 or 16 iterations at every corner. abstol at 1 pA leaves the trip bench's bisection on the extracted keep_bit unchanged at tt, ss_cold and ff_hot (run tolerance). The extraction writes each rppd body as a floating net with its capacitance; that is signoff's extraction, no setting of ours removes it, and with abstol at 1 pA it no longer stops the operating point, so it costs one equation a segment and needs no pending row. A start from 0 V with ``uic`` and a power-up ramp also needs no operating point, but it runs the cell's whole hold in each transient and costs about 60 % more.

Step ceiling. A quiet stretch of 500 ns or 1 us stops with 'timestep too small' only where an edge of the start-up cell falls in it: the RST edges 0.1 to 0.4 us after the CLEAR edges, or, on a slow power-up ramp, the detector's trip, the timer's snap and the release. ngspice then names a node between two rppd segments, but the same name comes up with every rppd of the cell an ideal resistor, so the name is not the cause. In probes that were not kept, no option of ngspice removed the stops short of an rshunt of 1 nS, which bends the timer. The repair is in the benches: every edge of the start-up cell lies under a breakpoint train of 20 ns (50 ns is not enough), and in the start-up bench the ramps run at ramp/200 and at most 200 ns. With that, 240 transients at five corners and 24 amplitudes reached their end at a 500 ns or 1 us quiet ceiling, with the ring at the trip bench's 0.2 ns, and 22 of 120 stopped without the CLEAR trains. A ring step of 1 ns would save about a quarter of the points but moves the bisected trips by one or two intervals (run tolerance).

Resistor devices. keep_startup now holds 40 rppd segments in place of 406 (section Start-up cell), which halves the transient.

.. list-table::
   :header-rows: 1

   * - Transient at tt, one thread
     - Analysis (s)
     - Operating-point iterations
   * - earlier cell, operating point with fallbacks, 100 ns ceiling
     - 4.00 to 5.05
     - 4275
   * - earlier cell, nodesets, 500 ns
     - 3.24 to 3.97
     - 16
   * - this cell, nodesets, 500 ns
     - 1.54 to 1.70
     - 16
   * - this cell, bits' and filters' rppd as ideal resistors (a diagnostic)
     - 1.20 to 1.29
     - 16
   * - start-up cell replaced by an ideal RST = CLEAR (a diagnostic)
     - 0.80 to 0.81
     - 12

The budget of 1 s is not met: 56 transients come to about 90 s against 60 s. The bits' and filters' 152 rppd segments cost about 0.35 s a transient and the start-up cell about 0.8 s, most of it in its 38 MOS. Long segments in RX, the bit's pull-down and RF would close about a third of the gap; the rest needs a cheaper start-up cell. The row stays pending (keep:study:converter_timing). The thresholds bench on the whole extracted converter is timed in section Converter.

Converter
---------

``keep_converter`` (``keep/blocks/converter.py``, floorplan in ``keep/blocks/converter_layout.py``) is the whole block: four filter cells, four detector bits on their filtered supplies, and the start-up cell, whose RST clears every bit. Each bit's buffer runs on VDD and drives its OUT pin.

.. list-table::
   :header-rows: 1

   * - Pin
     - Metal
     - Place
   * - VDD
     - Metal2
     - left end of the rail along the top
   * - VSS
     - Metal2
     - left end of the rail along the bottom
   * - CLEAR
     - Metal3
     - top edge, above the start-up cell's CLEAR filter
   * - OUT1 to OUT4
     - Metal4
     - bottom edge, below each bit's Q

Layout
~~~~~~

keep_startup stands at the left end. Four columns follow it in bit order, each a keep_filterK drawn upside down 4 um above its keep_bit, so that the filter's VDDK head faces the bit and its VDD head faces the top. Columns are 6 um apart. VDD runs on a 3 um Metal2 rail above everything and VSS on one below. Each bit's VDD pin reaches the top rail on a Metal3 strap across its own filter, each filter's VDD start route rises to it on Metal2, and each filter's ring drops to the bottom rail on a Metal3 strap in the channel to its left. VDDK leaves the bit's pin on a Metal2 column up to the filter's VDDK head. RST leaves the start-up cell on Metal4 and runs on a Metal3 bus below the VSS rail to each bit's RST pin. Each Q drops on Metal4 to the bottom edge, where its OUT pin is labelled. The start-up cell's VDD and CLEAR pins are its rail and filter networks' start heads, so its VDD leaves on Metal2 to the left and rises to the rail, and CLEAR rises on Metal2 in the gap between the timer and the CLEAR filter and crosses the VDD rail on Metal3.

The bounding box is 684.3 by 249.5 um, 170,769 um2, three times the 50,000 um2 of the area stretch row, which is printed and gates nothing. Most of it is the start-up cell (55,945 um2) and the empty space above the four columns, which are 110 um tall beside the start-up cell's 221.5 um. Folding the start-up cell is issue work for the area budget.

keep_converter passes signoff's drc, lvs (pins, nets and device sizes, with every cell of ours flattened) and pex, the kit's LVS deck, the PCell comparison, and our guard-ring, LU.b and wide-metal checks. The guard-ring check finds the four latches and the start-up cell in it (``LATCH_HOLDERS`` in the Makefile). A bit of the narrowed pull-down fault is a second cell under another name, which draws keep_latch and keep_rc_bit again; ``Layout.write`` writes a cell name once and refuses two different cells under one name.

Thresholds bench
~~~~~~~~~~~~~~~~

``benches/thresholds.sp`` runs on the extracted keep_converter with each OUT on 100 fF. The reference stimulus sits in series with VDD. CLEAR is high from t = 0, so RST holds every latch clear, and is released at 1 us, 2 us before the ring at 3 us. Per polarity each bit is bisected in log amplitude from 0.6 to 1.6 times its typical threshold in ``benches/converter_typical.sp``, in 7 steps, and a bracket end is simulated only when all 7 steps went one way. A bit set at the lower end prints half that end and a bit clear at the upper end twice it, as in the trip bench. Each transient reads all four bits at the ring start, 15 us after the ring, and 2 us after a closing 1 us CLEAR pulse. After the last bisection every read is compared with the code expected from this run's bisected thresholds, as section Benches below states: a bit counts in codes_wrong when it is set at the ring start or after the closing pulse, or when its late read disagrees with its thresholds or lies between the levels. A bit is not compared at amplitudes inside its last interval, and for a bit outside its bracket only on the side that the bracket end decided. The bench prints every figure that the locked rows name, and transients and time_points.

How a transient runs:

- The operating point comes from nodesets with CLEAR high (the start-up cell settled and every latch clear) at abstol 1 pA, as the cost study found (section Simulation cost of the converter). The reference's nodes take their -40 C values. From them Newton converges directly at all five corners in 16 to 18 iterations. From the 27 C values it needed gmin stepping at -40 C, and at ss_cold_high it landed with the hold timer still running (VT at 1.77 V, TD at 0.13 V), and five of its transients stopped 0.36 to 0.51 us after the ring.
- The amplitude is set with ``alter`` on the ring source, and the KLU solver runs the transient.
- KLU keeps the pivots of the transient's first step, whose size follows the print step. At a print step of 0.1 ns those pivots suit only the ring, and one transient took 55,558 Newton iterations in place of 2,117. The print step is therefore 500 ns, the quiet ceiling.
- Breakpoint trains hold the step to about 20 ns over 800 ns from each CLEAR edge, where RST follows 0.1 to 0.4 us later, and marks every 0.8 ns hold it to 0.2 ns over the first two ring periods. trtol at 20 coarsens only the ring's tail after the marks.

Results at the five corners, from run thresholds_hand: ``signoff sim`` of the thresholds bench on a probe configuration equal to ``studies/converter/thresholds.toml``, with the typical file still holding the hand thresholds of section Threshold hand calculation. Its tt centres are the committed typical file, and the deviations below are taken from them. Every transient of the run reached its end.

.. list-table::
   :header-rows: 1

   * - Corner
     - T1+ (V)
     - T2+ (V)
     - T3+ (V)
     - T4+ (V)
     - T1- (V)
     - T2- (V)
     - T3- (V)
     - T4- (V)
   * - tt
     - 1.350
     - 2.217
     - 3.641
     - 5.960
     - 1.749
     - 2.906
     - 4.796
     - 8.016
   * - ss_cold
     - 1.480 (+9.6 %)
     - 2.431 (+9.6 %)
     - 3.992 (+9.6 %)
     - 6.534 (+9.6 %)
     - 1.917 (+9.6 %)
     - 3.186 (+9.6 %)
     - 5.258 (+9.6 %)
     - 8.788 (+9.6 %)
   * - ff_hot
     - 1.167 (-13.5 %)
     - 1.917 (-13.5 %)
     - 3.124 (-14.2 %)
     - 5.113 (-14.2 %)
     - 1.500 (-14.2 %)
     - 2.493 (-14.2 %)
     - 4.146 (-13.5 %)
     - 6.983 (-12.9 %)
   * - ss_cold_high
     - 1.480 (+9.6 %)
     - 2.431 (+9.6 %)
     - 3.992 (+9.6 %)
     - 6.534 (+9.6 %)
     - 1.917 (+9.6 %)
     - 3.161 (+8.8 %)
     - 5.258 (+9.6 %)
     - 8.788 (+9.6 %)
   * - ff_hot_low
     - 1.176 (-12.9 %)
     - 1.917 (-13.5 %)
     - 3.148 (-13.5 %)
     - 5.113 (-14.2 %)
     - 1.500 (-14.2 %)
     - 2.493 (-14.2 %)
     - 4.146 (-13.5 %)
     - 6.983 (-12.9 %)

The thresholds fall on the bisection's grid, which is the same at every corner, so several corners share a value. Over the five corners the adjacent ratios are 1.624 to 1.643 positive and 1.649 to 1.684 negative (limits 1.4 and 2.5), the spans 4.349 to 4.416 and 4.584 to 4.655 (at least 4), the positive-to-negative ratios 0.732 to 0.784 (0.5 to 2), and codes_wrong is 0 at every corner. Every threshold, ratio, span, balance and codes row of the specification therefore holds at the five corners in this run.

Mismatch, from the whole signoff run full1 with the committed typical file: 19 of the 30 samples at tt reached their end without a stop (the other 11 are voided, see below). Over those 19 the mean and 3 sigma of every deviation lie within -2.8 % and +2.5 % of the committed typical (the rows allow 25 %), the adjacent ratios within 1.600 and 1.702 and the spans within 4.349 and 4.691. This is no signoff figure, because the voided samples are left out. One of the 19 (sample 19) read one bit wrong: at Va = -2.94 V bit 4, clear 15 us after the ring, was set 2 us after the closing CLEAR pulse. The same transient run alone leaves bit 4 clear, with a kick of a few millivolts on its latch where RST falls. The codes row is judged at the corners, and this read is listed (keep:bench:thresholds_stops).

Solver check. At tt, the bench with the default solver and alterparam and reset in place of KLU and alter (and otherwise the same deck and typical file) put all 16 bracket ends where the bench puts them (run thresholds_plain2, 23 minutes on one thread, codes_wrong 0). An earlier pair of runs, with a 27.5 us transient and trtol at its default, also agreed on all 16 (thresholds_plain, 27.6 minutes, against the KLU run of the same deck). trtol at 20 moved bit 1's positive bracket at tt down by one interval against that earlier deck.

Why the bench is not in CI. In a whole ``signoff run`` with the bench and the committed typical file (run full1), 44 of its 1,960 transients stopped (2.2 %): in the tt and ff_hot_low runs and in 11 of the 30 samples, one sample alone 16 times. signoff voided those 13 runs, and the spec stage took 939 s on 8 cores. ngspice names the start-up cell's node RS each time, and the timestep falls to 6e-19 s, so no step size helps. The stops come at the start-up cell's RST edges behind the CLEAR edges and in the first ring period. Without the CLEAR trains a fifth to a quarter of the transients stop. With every rppd of RREF an ideal resistor 7 of 120 stopped in place of about a quarter, none of them in the ring (a diagnostic of ideal elements, never a cell). Without the CLEAR trains the default solver stopped as often as KLU (3 of 16 at tt and ss_cold), and so did Gear integration. In sweeps of 120 transients without the trains, vntol at 10 uV, a capacitor of 0.2 pF or 1 pF from RS to VDDS, MP2's well on VDDS, 20 pF more on VDDS and 50 kohm in series with the RST driver left 10 to 31 stops (the added elements were ideal and only in the probe netlists); with the trains, vntol at 10 uV left 5. On eight decks that stopped, rshunt of 1 pS or 10 fS, Gear and a print step of 5 ns or 50 ns each removed the stop from some and not from others. Any ngspice error voids a signoff run, so at 2 % of transients more than a third of the 35 runs of a CI pass fail at random. The bench, its typical file, the two faults and their patches are therefore held in ``studies/converter/thresholds.toml`` and run outside CI, and every row that the bench measures stays pending (keep:bench:thresholds_stops). A fix belongs to the start-up cell, whose reference node RS is the one ngspice cannot hold.

Timing. One thresholds run at tt took 175 s on one thread with two other ngspice runs beside it (56 transients, 33,932 time points; ``signoff sim studies/converter/thresholds.toml thresholds --samples 0 --corner tt``), against the 60 s of the plan. One transient of the same deck takes 1.8 s alone and about 3 s with other runs beside it on this machine, which slows a run as the load grows. At about 2.7 s a transient the 35 runs and the two faults' 10 would add about 55 minutes to CI on 2 cores. The timing row stays listed with that figure (keep:study:converter_timing).

Second simulation
~~~~~~~~~~~~~~~~~

The committed typical thresholds, the tt centres of run thresholds_hand, are held against the threshold hand calculation of the filter cells (section Threshold hand calculation) with keep_bit's typical trips from the trip bench, within 4 % (``tests/test_converter_thresholds.py``). They lie +0.6 % to +1.4 % above the hand values, the interval of the bisection being 0.77 %. A factor of 2 on one threshold, the two polarities swapped and two bits swapped each fail the test, as does a value just past 4 % in either direction, and a missing or garbled typical file is refused.

.. list-table::
   :header-rows: 1

   * - Threshold
     - Hand (V)
     - Bench at tt (V)
     - Difference
   * - T1+
     - 1.331
     - 1.350
     - +1.4 %
   * - T2+
     - 2.186
     - 2.217
     - +1.4 %
   * - T3+
     - 3.590
     - 3.641
     - +1.4 %
   * - T4+
     - 5.876
     - 5.960
     - +1.4 %
   * - T1-
     - 1.724
     - 1.749
     - +1.4 %
   * - T2-
     - 2.865
     - 2.906
     - +1.4 %
   * - T3-
     - 4.766
     - 4.796
     - +0.6 %
   * - T4-
     - 7.965
     - 8.016
     - +0.6 %

``tests/test_thresholds_bench.py`` runs the bench itself on an ideal stand-in (``tests/cases/converter_ideal.spice``, four behavioural bits whose thresholds are a level over ak and the ring's first peak). It checks that each printed interval holds the stand-in's threshold, the ratios, spans and balances, codes_wrong of 0 and 56 transients; that bits outside their brackets print half or twice their ends, with no code counted wrong; that a bit left set after the closing pulse, a bit set before the ring and an output between the levels are counted; and that a transient ending before its reads, a missing or garbled typical file and a missing cell fail the run.

Faults
~~~~~~

Both circuit faults are patches in tests/faults/ to the converter's generator, in both views, built with ``make netlists``. narrowed_pulldown draws bit 1 as a second cell, keep_bit_narrowed, with MPD at 0.3/6 um; shorted_filter_resistor shorts RF3 with Metal2 from the VDDK head of keep_filter3 to its VDD start route and writes VDDK3 as VDD, so a3 is 1. Both patched converters pass signoff's drc and lvs. They are [[fault]] entries of ``studies/converter/thresholds.toml``. signoff's faults check was not run on them: in run full1, which listed them, the spec stage voided 13 runs and the run was stopped before its faults stage. Each patched copy was instead run through the bench with ``signoff sim`` at ss_cold and ff_hot (run faults_sim). With narrowed_pulldown, spread_bit1_pos misses at both, +52.2 % and +47.6 %, and ratio_21_pos with it (1.18 and 0.96). With shorted_filter_resistor, ratio_32_pos misses at ss_cold (0.446), and ratio_43_pos with it (5.97); at ff_hot a stop voided the run. Both stay pending until the bench is in CI (keep:fault:narrowed_pulldown, keep:fault:shorted_filter_resistor).

Layout checks
-------------

Three checks of our own read the built GDS files, never the generator's objects, and ``make layout-checks`` runs them on every cell in build/gds as part of ``make check``. Each prints a line per finding and a count, and exits 1 on a failure and 2 on a missing or unreadable layout, after judging the layouts it could read.

Guard rings
~~~~~~~~~~~

Extraction sees nothing wrong with a latch whose ring is missing or cut, so ``make guard-ring`` (``keep/checks/guard_ring.py``) finds every placement of ``keep_latch`` in each layout's hierarchy and judges each transistor in it. Diffusion is first split by its implant, so that a tap butted against a source stays a tap, and each n+ or p+ piece under GatPoly is one device. An NMOS needs a closed p+ ring outside any n-well, and a PMOS a closed ring of n+ taps in the same n-well as the PMOS. A ring is closed when its diffusion, and the Metal1 drawn on that diffusion, both separate every part of the device from the outside. Only Metal1 on the band counts, because the ring's supply net may close a loop around a whole block and hide a cut. The free space is grown by 1 nm before that test, so two sides that touch only at a corner point count as a gap. A ring is named by the cell that draws its Activ, and where several rings hold a device the innermost is named. The layouts in ``LATCH_HOLDERS`` of the Makefile must hold a latch (``keep_latch``, ``keep_bit``, ``keep_startup`` and ``keep_converter``), and one that holds none fails. ``LATCH_CELLS`` names the cells that count as a latch. Besides ``keep_latch`` it names ``keep_startup`` itself, because every device of the start-up cell sits in a loop that holds state (the reference, the detector with its hysteresis, the timer's snap and the Schmitt trigger), so the check judges every transistor of it.

.. list-table::
   :header-rows: 1

   * - Line printed for a device
     - Meaning
   * - p+ ring NAME, closed in Activ and Metal1
     - pass (n-well ring NAME for a PMOS)
   * - cut ring NAME, gap in Activ at (x0, y0; x1, y1) um
     - the ring's diffusion leaves a path out, and the gap is where its band is empty (gap in its implant when the Activ is whole)
   * - cut ring NAME, gap in Metal1 at ...
     - the Activ is closed, the Metal1 on its contacts is not
   * - wrong kind, p+ ring NAME around a PMOS
     - or an n-well ring around an NMOS, a p+ ring that lies in an n-well, or an n-well ring with taps outside the well
   * - n-well ring NAME is not in the device's own n-well
     - the ring ties another well than the one the PMOS sits in
   * - p+ ring NAME has no contacts
     - the ring ties nothing
   * - ring NAME at ... does not surround its device
     - the device has no ring, and a closed ring of the latch holds no device
   * - missing p+ ring
     - no ring of either kind around the device

The tests cut the MN2 ring of a built latch on each side and at a corner, cut only its Metal1 (also inside a block whose Metal1 supply frame is strapped to the ring), cut only its pSD, delete it, move it below its device, remove its contacts, turn the MP2 ring into a p+ ring, give the MP2 ring a well of its own, butt a source tap into a ring, and place the latch twice in one layout.

The check has limits. A ring with a single contact passes as closed, and that case stays in the tests as a listed miss. Whether the ring's Metal1 reaches a supply is left to LVS, which sees it through each device's bulk. A latch is found by its cell name only. The gap is placed from the ring's outline and its widest side, so on a ring that is not a plain rectangle its place is only a hint. The run time grows with the square of the number of latches in a layout, about 9 s for 100 and 2 minutes for 400, against four in the converter.

LU.b
~~~~

Every part of an N+ area outside a well must lie within 20 um of a substrate tie. ``make latchup`` (``keep/checks/latchup.py``) takes N+ outside a well as Activ without pSD or nSD.block, outside NWell and PWell.block, and a tie as Activ under pSD outside those, as the kit's deck derives them. The figure is the smallest growth of the ties, on the 5 nm grid, that covers every point of the N+, found by bisection. The growth is Euclidean: each tie edge is shifted out and a 256-sided disk is placed on each convex corner. The place printed is the centre of the largest piece left uncovered one step below the figure. The kit's deck flags only an N+ polygon that lies wholly beyond 20 um, so our figure is the stricter one.

The disk lies inside the circle, so the figure can read high by up to 4.5 nm at 40 um. An N+ corner 19998.9 nm from a tie corner reads as 20.005 um and fails. It can also read low by less than 1 nm, because the booleans work on the 1 nm database grid, and an N+ corner 20000.0006 nm from a tie corner reads as 20.000 um and passes. Both cases stay in the tests as listed misses. Where the ties grown by 20 um leave N+ uncovered, the growth is doubled until it covers before the bisection starts, so one far area in a large layout costs seconds rather than minutes. The hand check puts an N+ corner 9.3 um and 11.2 um off a tie corner, 14.558 um away by Pythagoras, and the check gives 14.560 um.

Wide-metal spacing
~~~~~~~~~~~~~~~~~~

``make wide-metal`` (``keep/checks/wide_metal.py``) measures the space beside wide lines under the rules below, where "wider" and "above" are strict.

.. list-table::
   :header-rows: 1

   * - Rule
     - Layers
     - Line wider than (um)
     - Parallel run above (um)
     - Space at least (um)
   * - M1.e
     - Metal1
     - 0.3
     - 1
     - 0.22
   * - M1.f
     - Metal1
     - 10
     - 10
     - 0.6
   * - M2.e to M5.e
     - Metal2 to Metal5
     - 0.39
     - 1
     - 0.24
   * - M2.f to M5.f
     - Metal2 to Metal5
     - 10
     - 10
     - 0.6
   * - TM2.bR
     - TopMetal2
     - 5
     - 50
     - 5

The wide part of a layer is the metal shrunk and grown again by half the width, so a line of exactly the width is not wide. Facing edges of a wide part and of any metal of the same layer, out to twice the rule, give edge pairs, and pairs that touch are joined into one run. The figure is the smallest space s for which the pairs no more than s apart join into a run above the limit, found by bisection, with the middle of that run as its place. Joining matters because a route drawn as boxes whose widths differ by one grid step has no single edge as long as the run. The kit's deck judges each edge pair alone and passes such a route at 195 nm. A notch inside one wide shape and a wide line beside another wide line are measured too, which the kit's shielded check does not do. A slanted neighbour is judged at its closest point over its whole run, as in the kit's deck. Inductor areas are not taken out of TopMetal2, and no cell draws TopMetal2 yet. A test holds the table to the kit's rule values, and the hand check draws a pair with facing edges at 400 nm and 660 nm, a space of 260 nm.

Results
~~~~~~~

The figures below come from ``make check`` on this version of the generators and checks, where all 30 cells passed all three checks (the clean-clone CI run of this version). The guard-ring check found two placements of keep_latch, one in keep_latch and one in keep_bit, each with MN2 and MN3 in closed p+ rings and MP2 and MP3 in closed n-well rings, and judged keep_startup whole, its 35 transistors each in a closed ring (43 latch devices in all). Only the cells with N+ outside a well have an LU.b figure, and the 20 others print "no N+ area outside a well".

.. list-table::
   :header-rows: 1

   * - Cell
     - LU.b (um)
     - Place (um)
   * - keep_latch
     - 1.105
     - (5.865, 0.345)
   * - keep_nmos_demo
     - 1.790
     - (0.980, 0.002)
   * - keep_ptap_ring_demo
     - 1.090
     - (0.565, 0.002)
   * - keep_size_nmos_minimum
     - 1.090
     - (0.565, 0.002)
   * - keep_size_nmos_odd
     - 1.090
     - (1.395, 0.002)
   * - keep_size_nmos_wide
     - 3.800
     - (4.910, 1.990)
   * - keep_size_nmos_grid
     - 1.095
     - (0.985, 0.002)
   * - keep_size_nmos_largest
     - 6.300
     - (10.530, 4.490)
   * - keep_bit
     - 1.520
     - (12.630, 2.247)
   * - keep_startup
     - 1.790
     - (2.180, 2.112)

The wide-metal rules found one wide line with a neighbour inside twice the rule, in keep_size_nmos_grid, where the space under M1.e is 0.350 um against 0.22 um. Wide lines with no neighbour that close sit in the MIM cells, the RC networks and keep_bit (Metal5 plates, M5.e and M5.f, and in keep_bit also its Metal1 rails, M1.e) and in four ring cells (Metal1 rings wider than 0.3 um, M1.e). The other cells have no line wider than any rule's width.

Planted faults
~~~~~~~~~~~~~~

Two faults in signoff's ``faults`` check guard the rings. Each is a patch to the ring tile of ``keep/primitives/rings.py`` in tests/faults/ that signoff applies to a copy of the project before ``make all``. Both change the ring named keep_latch_mn2_ring, so they reach keep_bit through the latch it places.

.. list-table::
   :header-rows: 1

   * - Fault
     - Planted change
     - Caught by
   * - cut_guard_ring
     - a 0.6 um gap across the left side of the p+ ring around MN2, in every layer of the ring
     - ``make guard-ring``, which prints "cut ring keep_latch_mn2_ring, gap in Activ"
   * - guard_ring_spacing
     - MN2's ring drawn 0.1 um closer to the thick gate oxide than ``TGO_b`` (0.27 um) allows
     - signoff's drc on keep_latch and keep_bit (TGO.b)

Demo cells and sign-off
-----------------------

Every primitive has a demo cell in the signoff configuration. Ten more ringed arrays sit at the edges of the MOS generator's range (one finger, odd finger counts, wide and long fingers up to the 10 um maximum of both, 100 fingers, sizes off the 10 nm grid, and up to three dummies per side), and three serpentines and three MIM arrays at the edges of theirs (the shortest segment, a wide one, sizes off the 10 nm grid, the smallest unit, a unit just under 8 pF, and a row of units). The table gives signoff's area figure from ``make check`` on this version of the generators, where drc, lvs and pex passed for every cell, as did the kit's LVS deck and the PCell comparison.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Area (um2)
   * - keep_nmos_demo
     - nmos array, 2 fingers of 1/0.45 um, one dummy per side, in a p+ ring
     - 27.2
   * - keep_pmos_demo
     - pmos array, 2 fingers of 1/0.4 um, one dummy per side, in an n-well ring
     - 34.9
   * - keep_ptap_ring_demo
     - p+ ring 0.5 um wide around a minimum nmos
     - 12.9
   * - keep_nwell_ring_demo
     - n-well ring 0.5 um wide around a minimum pmos
     - 19.4
   * - keep_latch
     - the latch pair, each device in its own ring
     - 124.8
   * - keep_size_nmos_minimum
     - nmos 0.3/0.45 um, 1 finger, no dummies
     - 10.2
   * - keep_size_nmos_odd
     - nmos 0.3/0.45 um, 3 fingers, 2 dummies per side
     - 31.6
   * - keep_size_nmos_wide
     - nmos 5/2 um, 4 fingers, 1 dummy per side
     - 143.2
   * - keep_size_nmos_grid
     - nmos 0.305/0.455 um, 2 fingers, 1 dummy per side, ring 0.35 um
     - 23.8
   * - keep_size_nmos_largest
     - nmos 10/10 um, 2 fingers, 1 dummy per side
     - 591.1
   * - keep_size_pmos_minimum
     - pmos 0.3/0.4 um, 1 finger, 1 dummy per side
     - 26.6
   * - keep_size_pmos_five
     - pmos 2.5/0.4 um, 5 fingers, 2 dummies per side, ring 1 um
     - 96.8
   * - keep_size_pmos_wide
     - pmos 10/1 um, 2 fingers, 1 dummy per side
     - 133.7
   * - keep_size_pmos_grid
     - pmos 0.715/0.405 um, 3 fingers, 3 dummies per side, ring 0.355 um
     - 52.3
   * - keep_size_pmos_most
     - pmos 0.3/0.4 um, 100 fingers, 1 dummy per side
     - 341.7
   * - keep_rppd_serpentine_demo
     - serpentine, 6 segments of 0.5/10 um, in a p+ ring
     - 70.8
   * - keep_size_rppd_shortest
     - serpentine, 1 segment of 0.5/0.5 um
     - 6.9
   * - keep_size_rppd_wide
     - serpentine, 3 segments of 2/5 um
     - 61.2
   * - keep_size_rppd_grid
     - serpentine, 5 segments of 0.505/20.005 um
     - 112.5
   * - keep_cmim_array_demo
     - MIM array, 2 x 3 units of 6/5 um
     - 240.7
   * - keep_size_cmim_smallest
     - MIM array, one unit of 1.14/1.145 um
     - 5.5
   * - keep_size_cmim_largest
     - MIM array, one unit of 72.9/72.9 um (7.98 pF)
     - 5490.8
   * - keep_size_cmim_row
     - MIM array, 1 x 4 units of 2.005/10 um
     - 123.4
   * - keep_rc_bit
     - RX and CX of the bit
     - 2747.1
   * - keep_filter1
     - RF1, C1 and C2 of bit 1
     - 3450.2
   * - keep_filter2
     - RF2, C1 and C2 of bit 2
     - 3485.5
   * - keep_filter3
     - RF3, C1 and C2 of bit 3
     - 5289.8
   * - keep_filter4
     - RF4, C1 and C2 of bit 4
     - 5270.1
   * - keep_bit
     - the detector bit
     - 4226.0
   * - keep_startup
     - the start-up cell
     - 55945
   * - keep_converter
     - the converter
     - 170769

Parts to be built
-----------------

The rules below come from the second review of the plan (the design review, rows S1 to S3). They bind the start-up cell and the benches when those are built; the filter cells above follow them.

Start-up cell
~~~~~~~~~~~~~

The level detector may have hysteresis, and both of its trips must then lie below 2.67 V at every corner. The rising trip matters most, because it is the one that releases RST. A rising trip above the supply holds RST high for good, and the converter then records nothing while a bench that counts set bits still reads 0.

RST must fall within 30 us of VDD reaching its final value, at each corner and on each ramp of the powerup row. The hold tracks the RC corner, because the timer is built from the same rppd and cap_cmim as RX CX and tauF4: it must cover 5 RX CX and 5 tauF4 at the same corner (review row R12). An earlier form of this rule asked for at least 10 us at every corner, and with a factor of 1.49 between the RC corners and 2 for the MOS corners and temperature that left no room under 30 us. The limit counts from the end of the ramp, so it includes the delay of the cell's own filtered rail. Section Start-up cell gives the cell that meets these rules.

Filter networks and the rail clamp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The datasheet requires the chip's rail clamp to limit VDD. A clamp that holds VDD at Vc passes a ring only up to Va = (Vc - V0) / 0.88, because the reference stimulus peaks at 0.88 Va on its first lobe, and a bit whose threshold lies above that cannot set. We therefore place the ladder as low as the rows allow, with r = 1.65, a1 = 0.9 and the trip of keep_bit, Va = 1.1985 V positive at tt after extraction (Detector bit).

Each adjacent ratio equals r and the span equals r^3, so the ratio and span rows hold for any r from 1.59 to 2.5, whatever a1 is. We take r = 1.65 because its span of 4.49 leaves 12 % above the limit of 4. That margin covers the 3-sigma mismatch of two thresholds (4 % each, about 6 % on their ratio), the tauF term (2 %) and the capacitor ratio with parasitics (1 %), and the adjacent ratio stays 18 % above its limit of 1.4. a1 = 0.9 is the highest share in the plan's range that still leaves bit 1 a network. With a3 = 0.33 and a4 = 0.20 the rule on (1 - ak) / (ak omega tauFk) asks for only about 0.13 us on bit 3 and 0.26 us on bit 4, so the plan's tauF values keep a margin of about 2. The filter cells aim at half the plan's 5 % and take tauFk from 0.46 to 0.69 us (section Filter cells).

A lower trip would lower all thresholds, but it spreads more. In the trip study the fall at the hot corners stays between 0.15 and 0.2 V with an rppd pull-down, so the spread in per cent grows as the trip falls. keep_bit takes the lowest trip whose spread stays within the 15 % that the spread budget gives Vtrip, 1.17 V positive and 1.51 V negative at tt, within -14.8 % and +10.5 % on the schematic and -14.2 % and +10.5 % after extraction.

The minimum clamp voltage of bit k is 3.63 V + 0.88 x 1.25 Tk, with Tk the positive threshold at tt of the threshold hand calculation on the sized filters, from the extracted bit's typical 1.1985 V (section Threshold hand calculation, ``python -m keep.sim.threshold --run``). This is the rail peak at ss_cold_high, where the thresholds are highest and the supply is 3.63 V, with the threshold at the top of its 25 % window. A clamp below a bit's figure can keep that bit from setting. An earlier form of this table took Tk = 1.168 V / ak from the schematic trip of the trip study, and gave the same clamp voltages except 7.5 V for bit 3.

.. list-table::
   :header-rows: 1

   * - Bit
     - ak
     - Tk at tt (V)
     - Rail peak at Tk, 3.3 V (V)
     - Minimum clamp voltage (V)
   * - 1
     - 0.900
     - 1.33
     - 4.5
     - 5.1
   * - 2
     - 0.545
     - 2.19
     - 5.2
     - 6.0
   * - 3
     - 0.331
     - 3.59
     - 6.5
     - 7.6
   * - 4
     - 0.200
     - 5.88
     - 8.5
     - 10.1

A chip whose clamp sits below the bit 4 figure records at most the code of the highest bit that its clamp allows, and the datasheet must give this table.

The codes are checked once with a clamp at the bit 4 figure, outside CI, on the extracted converter at ss_cold_high. The reference stimulus drives VDD through 10 ohm, and the clamp model limits VDD to that figure above VSS and, through a forward diode, to 0.7 V below it. The 10 ohm is small against the converter's supply load (at most the 24 pF of the MIM budget, about 130 ohm at 50 MHz), so below the clamp the ring reaches the pin almost unchanged. A coarse amplitude sweep up to three times the bit 4 typical, in both polarities, must reach all five codes from 0000 to 1111, and a code that is not reached is listed as a miss. Note that on a negative hit the diode holds VDD once Va falls below about -4.6 V, so bits 3 and 4 see a clipped first lobe, which we cannot estimate by hand.

Benches
~~~~~~~

powerup and powercycle read the bits 35 us after the ramp ends, 5 us past the latest release that the start-up cell allows, to avoid a race between a release at the limit and the read. Right after that read the reference stimulus is applied at 1.6 times the bit 4 typical threshold, positive, and the code is read 15 us later as in the thresholds bench. The factor 1.6 is the top of the bisection bracket and lies 28 % above the highest bit 4 threshold that the spread row allows, so all four bits must set. bits_set counts the bits set at the first read plus the bits left clear after the ring. A reset that never releases, or releases late, therefore fails the row although the ramp set no bit.

In the thresholds bench each code read is compared with the code expected from this run's own bisected thresholds. At a step of amplitude A, bit j is expected set when A lies above the upper end of its last interval in that polarity, and clear when A lies below the lower end. codes_wrong counts each bit that differs, whether the code is a thermometer code or not. A bit is not compared at amplitudes inside its last interval, nor on the unknown side of a bracket end that the bench printed as half or twice that end.

The code is also read at the start of the ring, where all bits must be clear. Each transient then ends with a 1 us CLEAR pulse, the shortest that must clear, and a bit still set 2 us after the pulse counts in codes_wrong as well. The 2 us is the same settling time that the bench allows between CLEAR and the ring, and the quiet tail costs little.

The coarse sweep runs at all five corners, because at three corners it leaves 16 of the 40 corner thresholds unconfirmed. At about 1 s per transient the two extra corners add about 100 s (48 transients each), which fits in the 6 minutes that the CI budget gives the sweep and the combined checks.
