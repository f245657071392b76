The alrow12 row template
========================

Every alrow cell is drawn on one template, so that any two cells abut in any order and flip. The cell is 4.08 um high (12 met1 tracks of 0.34 um) and a whole number of 0.46 um sites wide. The nfets sit in the lower band and the pfets in the upper one, and the well, implant and lvt edges run straight across every cell, taps and fillers included. All values below live in ``crates/cells/src/template.rs``, beside the frame that every cell is drawn on, and each is checked against the kit rule it rests on in ``crates/sky130/src/rules.rs``. ``alrow draw`` refuses a value that breaks its rule.

Fixed values
------------

.. list-table::
   :header-rows: 1

   * - item
     - value (um)
     - kit rule behind it
   * - height, site width
     - 4.08, 0.46
     - 12 tracks of 0.34
   * - horizontal tracks (li1, met1)
     - y = 0.17 + 0.34 k
     -
   * - vertical li1 columns
     - x = 0.23 + 0.46 j
     -
   * - VGND and VPWR rails, met1
     - 0.48 wide, centred on y = 0 and y = 4.08
     - m1.1, m1.5 around the rail mcons
   * - rails, li1
     - 0.17 wide, centred on the same lines, with an mcon on every column
     - li.1, ct.2
   * - nwell
     - y from 1.95 to 4.27, x from -0.19 to the width plus 0.19
     - nwell.1 for a one-site filler (0.46 + 2 x 0.19 = 0.84)
   * - nsdm, psdm
     - nsdm from -0.19 to 1.95, psdm from 1.95 to 4.27
     - nsd.1, psd.1
   * - lvtn strip
     - y from -0.19 to 1.95
     - lvtn.1a, lvtn.4b over the nfets, lvtn.3a to the pfets
   * - edge keep-outs
     - diffusion 0.135, poly 0.105, li1 0.085, met1 0.07 from each side
     - half of difftap.3, poly.2, li.3 and m1.2
   * - nfet diffusion
     - y from 0.235 to 1.61
     - poly.8 end cap inside the poly keep-out, difftap.9 to the nwell
   * - pfet diffusion
     - y from 2.13 to 3.845
     - difftap.8, poly.8
   * - tap distance
     - 14.54
     - LU.2 and LU.3 (15 um) less one site

The rails' li1 and met1 run to the cell edges, so they merge with the neighbours'. The wells and implants reach 0.19 um past the cell top and bottom, where they overlap the same layer of the flipped row above or below.

The well edge
-------------

The plan proposed the nwell and implant edge at y = 1.87 um. We moved it to 1.95 um, and put the top of the lvtn strip on the same line.

The edge is not pinned by DRC. ``alrow draw --set well_edge=...`` at 1.87, 1.915, 2.01 and 2.015 um gave four cells that all passed signoff's drc, abutment and lvs checks (signoff 1.6c, the same run as the shipped cells), because the generators move the diffusions with the edge. What the edge decides is how much diffusion the first cells get. In alrow__inv_1 the input contact sits on the track at y = 1.87 um, between the bands. Its li1 pad, licon.14 to the nfet and licon.9 to the pfet keep the nfet diffusion below 1.575 um and the pfet diffusion above 2.19 um whatever the wells do. The nfet reaches 1.575 um only with the edge at 1.915 um or higher (difftap.9), and the pfet starts at 2.19 um only with the edge at 2.01 um or lower (difftap.8). At 1.87 um the nfet band would lose 45 nm. We chose 1.95 um, inside that range, which leaves 1.34 um for a single nfet finger and 1.655 um for a pfet one.

Taps and fillers
----------------

Row cells carry no taps. Their VPB and VNB ports are labelled on the nwell and on the substrate, and alrow__tap_1 ties them to VPWR and VGND in the row. The tap holds a 0.17 by 0.415 um ptap near the bottom rail and an ntap of the same size near the top one. Each sits in its own implant island (psdm around the ptap, nsdm around the ntap) so that the 0.38 um implant strips at the cell edges stay as in every other cell. The tap area rule (psd.10b, nsd.10b) sets the 0.415 um length.

OpenROAD's tapcell places the tap with ``-distance 14.54``. The LU.2 and LU.3 rules allow 15 um from any diffusion to the nearest tap, and one site is taken off for the width of a cell's diffusion beside the tap.

alrow__fill_1 and alrow__fill_2 hold only the wells, implants, lvtn strip and rails, so that a gap of one or two sites between placed cells keeps the nwell whole (nwell.2a asks 1.27 um between two wells).
