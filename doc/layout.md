# Rules for the drawn core (not drawn yet)

blunc_core is to be drawn by one short KLayout script, layout/blunc_core.py, from the kit's
device generators (nmos, pmos, rppd, cmim placed one at a time), with straight routes and
its ports labelled on metal at the edges: rfin west, outp and outn east, y, d2, n1 and n3
where the inductors sit, supplies north, gnd south. GDS is built by make, never committed.
None of this exists yet: signoff/pending lists `blunc_core` and `wire_resistance`.

Rules the layout has to keep, each from a run or a review:

1. **d1's route is the shortest in the core.** d1 is the 250 ohm node; its pole (R1 with the
   follower's 97 fF) bounds the band at 7 GHz (doc/failures.md, item 4).
2. **The drains are matched by their normalised responses, not by equal wire lengths**
   (design review R4).
3. **Matching:** the follower pair and its sinks interdigitated with dummies; each replica of
   the bias block beside its device, same orientation; R1 and R3 from one rppd width (10 um)
   and orientation.
4. **Substrate ties ring M3 and the input.**
5. **Route resistance is signed off, not only capacitance** (second review of the plan,
   case 1). Sign-off extracts capacitance only, so the binding rows would not see the
   resistance of a route, and a narrow rfin route would even look better (less C at x). The
   routes whose resistance the noise figure feels are rfin to x (M1's source, Cb2 and Cb3),
   M3's gate and source return, the ground ring, and the supply feeds of the four stages.
   Either the binding rows run on a core extracted with resistance and capacitance, or each
   of those routes gets its calculated resistance (length over width times the layer's sheet
   resistance, vias included) as a noisy resistor in the netlist that signoff simulates.
   Until the core is drawn, blunc_core carries estimated values of the two that matter most:
   rfin 0.5 ohm (100 um of 10 um wide top metal with its via stacks) and M3's source return
   0.2 ohm; their noise term is 0.016 at 5 GHz at tt (noise bench, `f_wires_5g`, schematic, signoff run on commit 11235fa). For scale: 5 ohm on rfin
   at 85 C adds about 0.12 to F, which would take the worst NF (4.33 dB, ss_hot, schematic)
   past 4.5 dB.
