"""Placement tables of the drawn blocks, read by layout/blunc_core.py.

rows     bottom row first: a list of entries, or {"parts": [...], options}. Options: "dir" (where
         pins go: "down" to the channel below, the default, or "up"), "up"/"down" (nets or
         patterns that go the other way), "ring" (a ptap ring instead of ties), "ties" (the kinds
         that get ties, where a ring beside holds the rest), "wrap" (cut into rows no wider than
         the others), "above" (MIMs that the row and its channel start over), "over": k /
         "under": k (MIMs over the rows, from row k's bottom up, pins below it, or from its top
         down, pins above it; k counts rows without overlays).
entries  a name or pattern (XM1R*); NAME[k/n] the k-th of n equal pieces; '~nmos w=2u l=0.13u
         ng=2' a dummy on the substrate net; '_2' a gap of 2 um. After the name: '@REF' (centre
         on REF, all its pieces; '@<REF', '@>REF' align left or right edges; '@REF+1.5' 1.5 um
         east). Options after ':': m mirror, f flip, top (align with the row's top), rot (a
         resistor turned a quarter), hw=3 (a resistor's first head strap 3 um wide), full (the
         source's Via1 on whole stripes, the drain's on the quarter toward its side), comb
         (the drain stripes joined on a Metal1 bus below them), feed=0 / feed=1
         (the left or the right gate feed alone), tie (a dummy tied to a ptap beside it on
         Metal1, with no strap); for a MIM t=0.2/0.8 and b=0.5 (top and bottom pins, fractions of
         its width), nt (no top pin: the plate is reached on TopMetal1), y=-2 (2 um lower), ch=3
         (pins to row 3's channel; with f, pins up). Devices no entry takes join a row of their
         model.
ports    edge of each port (W E N S; default W).
nets     widths in um (strap Metal2, track Metal3, trunk Metal4, pin a MIM's pin), "trunks",
         "trunk_at" (parts), "edge_trunks" (a count or a list of parts: short ones from a N or S
         port's edge), "lane" (low, high, or near: next to the row most of its straps come from),
         "space" (more room to the lanes beside its track), "tm1" (a TopMetal1 port bar of that
         width, stubbed to the net's MIM plates).
local    nets without tracks: each pin (a gate feed, a resistor head) climbs on a via stack into
         the bottom plate of the MIM named, which must lie over it.
tall     local nets whose gate stacks reach along the fingers beside the gate bar, for more cuts
         (less gate resistance).
clear    MIMs that no trunk passes under, at the levels their plates cover.
gates    RF devices of min_ng fingers or more: gate fed at both ends (feeds) through Via1 pads
         (strap wide, on a Metal1 bar bar tall); stagger: source and drain straps on opposite
         halves of the stripes where they leave on opposite sides.
resistance  nets whose route resistance goes into CELL.routes.json: from the port (or a
         device's pins) to groups of devices.
"""

BLOCKS = {
    "blunc_core": {
        "rows": [
            # 0: the input devices in one ptap ring, each under its coupling MIM: M3 (four pieces,
            # the outer two fed from inside only) under Cb3, M1 under Cg1, M2 under Cb2, each with
            # its replicas (their lines down and out along the south channel). All flipped, so that
            # their sources cross the gate bars and their drains leave straight up (d1 over g1
            # would load d1 by its Miller factor). Sources down to the south channel (gnd, gnd_cs,
            # x under the rfin bar), Via1 on whole stripes of x
            {"parts": ["Xbias_XM3CR:f", "Xbias_XM3R*:f", "Xcs_XM3[1/4]:f,feed=1", "Xcs_XM3[2/4]:f", "Xcs_XM3[3/4]:f",
                       "Xcs_XM3[4/4]:f,feed=0", "_20", "Xcg_XM1:f,full", "Xbias_XM1R*:f", "_10", "Xboost_XM2:f",
                       "Xbias_XM2R*:f"],
             "dir": "up", "down": ["vss", "gnd_cs", "rfin", "Xbias_*", "vb_*"], "ring": True},
            # 1: the cascode over M3, flipped (s3 down across its gate bar, alone in the channel
            # between them; d3 straight up), the bleed's pmos at its west end (s3 down); the gate
            # resistors of M1 and M2, turned, under their MIMs; R2, turned (d2 down beside M2's
            # drains, vdd_bst up). M3's ring holds the nmos here to the substrate
            {"parts": ["Xcs_XBP:top", "Xcs_XM3c[1/2]@>Xcs_XM3[2/4]:f", "Xcs_XM3c[2/2]:f",
                       "Xcg_XRg1@Xcg_XM1:rot", "Xboost_XRg2@Xboost_XM2:rot,m", "Xboost_XR2:rot"],
             "dir": "up", "down": ["s3", "d2"], "ties": ["pmos"]},
            # 2: M3's gate resistor under Cb3; R3 and R1 side by side, one width, flipped alike,
            # over the gap between Cb3 and Cg1: d3 and d1 up to the channel of the Csf pins, n3 and
            # n1 down to trunks in the gap
            {"parts": ["_22", "Xcs_XRg3:rot,m", "Xcs_XR3@Xcg_XM1-31:f", "Xcg_XR1:f,hw=3"],
             "dir": "up", "down": ["n1", "n3"]},
            # 3: the sinks, side by side, mirrored, tied dummies at both ends, with their
            # replicas; drains up to the outputs' channel, sources and gates down (clear of Cb3)
            {"parts": ["_79.5", "~nmos w=2u l=0.26u ng=2:tie", "Xsf_XMSN", "~nmos w=2u l=0.26u ng=2:m,tie", "_4",
                       "~nmos w=2u l=0.26u ng=2:tie", "Xsf_XMSP:m", "~nmos w=2u l=0.26u ng=2:m,tie", "Xbias_XMSR*"],
             "dir": "down", "up": ["outp", "outn"]},
            # 4: the followers over their sinks, side by side (interdigitated, the outputs'
            # straps would cross both ways), mirrored, tied dummies at both ends; sources and
            # drains both down, the drains on a Metal1 comb (no drain strap beside a source strap),
            # so that only the gate resistors lie under the Csf over them. Room east for the lines
            # climbing along the edge
            {"parts": ["_58", "~nmos w=2u l=0.13u ng=2:tie", "Xsf_XMFN:comb", "~nmos w=2u l=0.13u ng=2:m,tie", "_17",
                       "~nmos w=2u l=0.13u ng=2:tie", "Xsf_XMFP:m,comb", "~nmos w=2u l=0.13u ng=2:m,tie", "_6",
                       "Xbias_XMFR", "_42"],
             "dir": "down", "up": ["Xbias_*", "vdd_bias"], "ties": ["pmos"], "above": ["Xcs_XCb3"]},
            # Csf- and Csf+ over their followers (gate plates to the gates and gate resistors by
            # via stacks); the top plates (d3, d1) reach down to the channel over R3 and R1
            {"over": 4, "parts": ["Xsf_XCSN@Xsf_XMFN:t=0.8,ch=3", "Xsf_XCSP@Xsf_XMFP:t=0,ch=3"]},
            # 5: the followers' gate resistors, turned, each gate head under its Csf, the supply
            # heads between the two Csf; east of them the sinks' gate resistors, by their caps
            {"parts": ["Xsf_XRGN@<Xsf_XCSN+1.5:rot,m", "Xsf_XRGP@>Xsf_XCSP-1.5:rot", "_3", "Xsf_XRBN:rot", "Xsf_XRBP:rot"],
             "dir": "down"},
            # the coupling MIMs of the input stages over their devices; their gate plates reach
            # the gates and gate resistors by via stacks (local nets); Cb3 and Cb2 reach x on
            # TopMetal1 alone
            {"over": 0, "parts": ["Xcs_XCb3@Xcs_XM3:nt", "Xcg_XCg1@Xcg_XM1:y=-2", "Xboost_XCb2@Xboost_XM2:nt"]},
            # 6: the cancelling stage's bleed (replica, mirrors, reference diode, its source
            # resistor); the bias reference and its nmos mirrors; over the followers' MIMs
            {"parts": ["Xcs_XBC", "Xcs_XBK", "Xcs_XBN*", "Xcs_XBPA*", "Xcs_XBPD", "Xcs_XBRS:f",
                       "Xbias_XMN*", "Xbias_XMVC", "Xbias_XMCD"],
             "dir": "up", "wrap": True, "above": ["Xsf_XCSN", "Xsf_XCSP"]},
            # 7: pmos diodes and comparators in one well, the rppd ratios and the bleed's long
            # resistors (flipped: the supply ends on top)
            {"parts": ["Xbias_XMP*", "Xbias_XMA", "Xbias_XMB*", "Xbias_XR*:f", "Xcs_XBR*:f"],
             "down": ["Xbias_*", "iref", "vb_*", "vss"],
             "dir": "up", "wrap": True},
            # over the west, above Cb3: vb_cs's cap, flipped, pins up to the bias rows' channel
            # (not down under Cb3); east of Csf+ the sinks' gate caps, one over the other
            {"over": 3, "parts": ["Xbias_XCCS:f,ch=6", "_117", "Xsf_XCBP:t=0.25,b=0.75", "Xsf_XCBN@Xsf_XCBP:t=0.5,b=0.95"]},
            # the other bias line caps and the bleed's filter cap hanging from the top over row 7,
            # pins up to the top channel
            {"under": 7, "parts": ["Xbias_XCCG", "Xbias_XCBST", "Xbias_XCCAS:t=0.2,b=0.4", "Xbias_XCSF", "Xcs_XBCF"]},
        ],
        "ports": {"rfin": "W", "iref": "W", "outp": "E", "outn": "E",
                  "y": "S", "d2": "S", "n1": "S", "n3": "S", "vss": "S", "gnd_cs": "S",
                  "vdd_bst": "N", "vdd_sf": "N", "vdd_bias": "N", "vdd_cs": "N"},
        "nets": {
            "rfin": {"track": 5.0, "trunk": 3.0, "tm1": 6.0, "lane": "near"},
            "vss": {"track": 3.0, "trunk": 4.0, "trunk_at": ["Xbias_XM3R2", "Xbias_XM2R4+12"],
                    "edge_trunks": ["Xcs_XM3[1/4]", "Xcs_XM3[3/4]", "Xboost_XM2", "Xcg_XM1+8"]},
            "gnd_cs": {"track": 4.0, "trunk": 4.0,
                       "trunk_at": ["Xcs_XM3[1/4]-4", "Xcs_XM3[1/4]+6", "Xcs_XM3[2/4]", "Xcs_XM3[3/4]-6",
                                    "Xcs_XM3[3/4]+4", "Xcs_XM3[4/4]-6"]},
            "vb_cas": {"trunk_at": ["Xcs_XBP", "Xcs_XM3c[2/2]+19"]},
            "vb_sf": {"trunk_at": ["Xsf_XCSP+22"]},
            # the bias lines and the replicas' nets of M1 and M2 climb along the east edge
            "vb_cg": {"trunk_at": ["Xsf_XCSP+22"]}, "vb_bst": {"trunk_at": ["Xsf_XCSP+22"]},
            "Xbias_ecg": {"trunk_at": ["Xsf_XCSP+22"]}, "Xbias_s1r": {"trunk_at": ["Xsf_XCSP+22"]},
            "Xbias_d2r": {"trunk_at": ["Xsf_XCSP+22"]},
            "s3": {"track": 1.0},
            "d1": {"track": 1.0, "trunk": 1.0, "pin": 0.6, "space": 1.5, "trunk_at": ["Xcg_XM1-16"], "lane": "near"},
            "d3": {"track": 4.0, "trunk": 4.0, "pin": 2.0, "space": 1.5, "lane": "near"},
            "n1": {"track": 2.0, "trunk": 4.0},
            "n3": {"track": 4.0, "trunk": 6.0},
            "y": {"track": 1.0, "trunk": 1.5},
            # wide: the outputs' route resistance divides against the 50 ohm ports
            "outp": {"track": 4.0, "space": 1.0}, "outn": {"track": 4.0, "space": 1.0},
            "vdd_sf": {"track": 3.0, "trunk": 6.0, "trunk_at": ["Xsf_XCSN+22"], "lane": "near"},
            "vdd_bst": {"track": 2.0, "trunk": 6.0, "trunk_at": ["Xboost_XR2+4"], "lane": "near"},
            "vdd_bias": {"track": 1.0, "trunk": 2.0, "trunk_at": ["Xbias_XMFR+3"]},
            "vdd_cs": {"track": 3.0, "trunk": 4.0, "trunk_at": ["Xcs_XBCF"]},
            "Xcs_bg": {"trunk_at": ["Xcs_XBP"]},
            "d2": {"track": 1.0, "trunk": 2.0, "space": 1.0, "trunk_at": ["Xbias_XM2R4+3.5"]},
            "iref": {"track": 0.5},
        },
        "local": {"g1": "Xcg_XCg1", "g2": "Xboost_XCb2", "g3": "Xcs_XCb3", "gp": "Xsf_XCSP", "gn": "Xsf_XCSN"},
        # M3's gate resistance is noise that nothing cancels
        "tall": ["g3"],
        "clear": ["Xcs_XCb3", "Xcg_XCg1", "Xboost_XCb2", "Xsf_XCSP", "Xsf_XCSN"],
        # a low gate bar: less of the gate net, and less of the net whose straps cross it; wide
        # feeds: three Via1 and three cuts of each via above them a row
        "gates": {"feeds": 2, "bar": 0.7, "strap": 1.3, "min_ng": 8, "stagger": True},
        "resistance": {
            "rfin": {"to": ["Xcg_XM1", "Xcs_XCb3", "Xboost_XCb2"]},
            "g3": {"from": "Xcs_XCb3", "to": ["Xcs_XM3"]},
            "vss": {"to": ["Xsf_XMS?", "Xboost_XM2"]},
            "gnd_cs": {"to": ["Xcs_XM3"]},
            "n1": {"to": ["Xcg_XR1"]},
            "n3": {"to": ["Xcs_XR3"]},
            "d3": {"from": "Xcs_XR3", "to": ["Xcs_XM3c"]},
            "vdd_bst": {"to": ["Xboost_XR2"]},
            "vdd_sf": {"to": ["Xsf_XMF?"]},
            "outp": {"to": ["Xsf_XMFP"]},
            "outn": {"to": ["Xsf_XMFN"]},
            "vdd_cs": {"to": ["Xcs_*"]},
        },
    },
    "blunc_bias": {
        "rows": [
            # reference mirror, then each stage's sink and cascode beside its replica
            ["XMNR", "XMNRC", "XMNP", "XMNQ", "XMNQC", "XMVC", "XMNA", "XMNAC",
             "XMNBG", "XMNBGC", "XM1R*",
             "XMNBB", "XMNBBC", "XM2R*",
             "XMNBC", "XMNBCC", "XM3R*", "XM3CR", "XMCD",
             "XMNBF", "XMNBFC", "XMSR*", "XMFR"],
            # pmos diodes and comparators in one well; the rppd ratios side by side, one width
            ["XMPD", "XMPQ", "XMPVC", "XMPCAS", "XMA", "XMBCG", "XMBBST", "XMBCS", "XMBSF",
             "XRT", "XR1T", "XR2T", "XR2B", "XR3T", "XR3B", "XRW", "XRQ", "XR4T"],
            ["XCCG", "XCBST", "XCCS"],
            ["XCCAS", "XCSF"],
        ],
        "ports": {"iref": "W", "vdd_bias": "N", "vss": "S",
                  "vb_cg": "E", "vb_bst": "E", "vb_cs": "E", "vb_cas": "E", "vb_sf": "E"},
        "nets": {"vss": {"track": 1.0, "trunk": 2.0}, "vdd_bias": {"track": 1.0, "trunk": 2.0}},
    },
}
