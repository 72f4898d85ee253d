"""Placement tables of the drawn blocks, read by layout/blunc_core.py.

rows     bottom row first: a list of entries, or {"parts": [...], options}. Options: "dir" (where
         pins go: "down" to the channel below, the default, or "up"), "up"/"down" (nets or
         patterns that go the other way), "ring" (a ptap ring instead of ties), "wrap" (cut
         into rows no wider than the others), "over": k / "under": k (MIMs over the rows, from
         row k's bottom up, pins below it, or from its top down, pins above it; k counts rows
         without overlays).
entries  a name or pattern (XM1R*); NAME[k/n] the k-th of n equal pieces; '~nmos w=2u l=0.13u
         ng=2' a dummy on the substrate net; '_2' a gap of 2 um. Suffixes: '@REF' (centre on
         REF; '@<REF', '@>REF' align left or right edges), ':m' mirror, ':f' flip, ':t=0.2/0.8'
         and ':b=0.5' a MIM's top and bottom pins (fractions of its width), ':nt' no top pin
         (the plate is reached on TopMetal1), ':full' no staggered straps (see gates). Devices no entry takes join a row of their model.
ports    edge of each port (W E N S; default W).
nets     widths in um (strap Metal2, track Metal3, trunk Metal4 and MIM pins), "trunks",
         "edge_trunks" (short ones from a N or S port's edge), "trunk_at" (parts), "lane" (low or
         high), "space" (more room to the lanes beside its track), "tm1" (a TopMetal1 port bar of that width, stubbed to the net's MIM plates).
clear    MIMs that no trunk passes under (an RF gate on the bottom plate).
gates    RF devices of min_ng fingers or more: gate fed at both ends (feeds) through Via1 pads
         (strap wide, on a Metal1 bar bar tall); stagger: source and drain straps on opposite
         halves of the stripes where they leave on opposite sides.
resistance  nets whose route resistance goes into CELL.routes.json: from the port (or a
         device's pins) to groups of devices.
"""

BLOCKS = {
    "blunc_core": {
        "rows": [
            # 0: the input devices in one ptap ring. Sources and drains leave on opposite sides
            # (side by side their straps would couple): sources down to the south channel (the
            # ground bus; x under the rfin bar), drains and gates up to the hub. M1 at the west
            # edge, flipped (d1 leaves straight up) like its replicas, with Via1 on whole source
            # stripes (x's resistance weighs more than d1's coupling); R1 and R3 side by side,
            # one width, flipped alike (n1, n3 down to their south ports); M3 in six pieces,
            # each fed at both ends, between its replicas; M2 and its replicas
            {"parts": ["Xbias_XM1R*:f", "Xcg_XRg1", "Xcg_XM1:f,full", "Xcg_XR1:f", "Xcs_XR3:f", "Xcs_XRg3", "Xbias_XM3R[1-3]",
                       "Xcs_XM3[1/6]", "Xcs_XM3[2/6]", "Xcs_XM3[3/6]", "Xcs_XM3[4/6]", "Xcs_XM3[5/6]",
                       "Xcs_XM3[6/6]", "Xbias_XM3R*", "Xboost_XRg2", "Xboost_XM2", "Xbias_XM2R*"],
             "dir": "up", "down": ["gnd", "gnd_cs", "n1", "n3", "rfin", "x"], "ring": True},
            # 1: the sinks (ABBA, dummies, replicas) under their gate caps; the cascode over M3's
            # west part, next to R3 but not over it; the followers (ABBA, dummies, replica); R2.
            # Down to the hub: s3 (cascode source), the outputs (sinks' drains, followers'
            # sources), the sinks' and followers' gates, d2; up: d3 (cascode drain), the
            # followers' drains, the sinks' sources, bias lines
            {"parts": ["Xsf_XRBP", "~nmos w=2u l=0.13u ng=2", "Xsf_XMSP[1/2]", "Xsf_XMSN[1/2]", "Xsf_XMSN[2/2]",
                       "Xsf_XMSP[2/2]", "~nmos w=2u l=0.13u ng=2", "Xsf_XRBN", "Xbias_XMSR*",
                       "Xcs_XM3c[1/2]@<Xcs_XM3[1/6]", "Xcs_XM3c[2/2]", "Xbias_XM3CR",
                       "Xsf_XRGP", "~nmos w=2u l=0.13u ng=2", "Xsf_XMFP[1/2]", "Xsf_XMFN[1/2]", "Xsf_XMFN[2/2]",
                       "Xsf_XMFP[2/2]", "~nmos w=2u l=0.13u ng=2", "Xsf_XRGN", "Xbias_XMFR", "Xboost_XR2:f"],
             "up": ["d3", "vdd_sf", "vdd_bst", "vdd_cs", "vb_cas", "vdd_bias", "vb_sf", "Xbias_*", "gnd"],
             "ring": True},
            # RF MIMs over rows 1 and up, pins to the hub: Csf+ on d1 over R1 and M1, Csf- on d3
            # next to it, Cb3 over M3 (bottom plate, g3, tapped at five points), Cb2 over M2,
            # Cg1; the sink caps on Csf+ and Csf-. Cb3 and Cb2 reach x on TopMetal1 alone (a
            # stub from the rfin bar, plate to plate)
            {"over": 1, "parts": ["Xsf_XCSP:t=0.4,b=0.95", "Xsf_XCSN:t=0.02,b=0.95",
                                  "Xcs_XCb3:nt,b=0.1/0.3/0.5/0.7/0.9", "Xboost_XCb2:nt,b=0.3",
                                  "Xcg_XCg1:t=0.1,b=0.5",
                                  "Xsf_XCBP@Xsf_XCSP:t=0.2,b=0.7", "Xsf_XCBN@Xsf_XCSN:t=0.2,b=0.7"]},
            # 2: the cancelling stage's bleed (replica, mirrors, reference diode, the bleed pmos
            # and its source resistor; the drain down to s3 in the hub) over the cascode; the
            # bias reference and its nmos mirrors. The rest up to the bias hub
            {"parts": ["Xcs_XBC", "Xcs_XBK", "Xcs_XBN*", "Xcs_XBPA*", "Xcs_XBPD", "Xcs_XBP", "Xcs_XBRS:f",
                       "Xbias_XMN*", "Xbias_XMVC", "Xbias_XMCD"],
             "dir": "up", "down": ["s3"], "wrap": True},
            # 3: pmos diodes and comparators in one well, the rppd ratios and the bleed's long
            # resistors (flipped: the supply ends on top, up to the top channel), the stages'
            # gate and bias resistors flipped alike; the rest down to the bias hub
            {"parts": ["Xbias_XMP*", "Xbias_XMA", "Xbias_XMB*", "Xbias_XR*:f", "Xcs_XBR*:f"],
             "down": ["Xbias_*", "iref", "vb_*", "gnd"],
             "dir": "up", "wrap": True},
            # the bleed's filter cap on Cb2 and Cg1, pins down to the channel under row 2
            {"over": 2, "parts": ["Xcs_XBCF@Xboost_XCb2"]},
            # bias line caps hanging from the top over row 3, pins up to the top channel
            {"under": 3, "parts": ["Xbias_XCCG", "Xbias_XCBST", "Xbias_XCCS", "Xbias_XCCAS", "Xbias_XCSF"]},
        ],
        "ports": {"rfin": "W", "iref": "W", "outp": "E", "outn": "E",
                  "y": "S", "d2": "S", "n1": "S", "n3": "S", "gnd": "S", "gnd_cs": "S",
                  "vdd_bst": "N", "vdd_sf": "N", "vdd_bias": "N", "vdd_cs": "N"},
        "nets": {
            "rfin": {"track": 5.0, "trunk": 3.0, "tm1": 5.0, "lane": "high"},
            "x": {"track": 5.0, "trunk": 3.0, "tm1": 5.0, "lane": "high"},
            "gnd": {"track": 3.0, "trunk": 4.0, "trunks": 4, "edge_trunks": 6},
            "gnd_cs": {"track": 4.0, "trunk": 4.0, "trunks": 6},
            "g3": {"track": 3.0, "trunk": 3.0, "space": 1.0},
            "s3": {"track": 2.0},
            "d1": {"track": 1.0, "trunk": 1.5},
            "d3": {"track": 4.0, "trunk": 6.0, "trunk_at": ["Xcs_XR3+12"]},
            "n1": {"track": 2.0, "trunk": 3.0},
            "n3": {"track": 4.0, "trunk": 6.0},
            "d2": {"track": 1.0, "trunk": 2.0},
            "y": {"track": 1.0, "trunk": 1.5},
            "outp": {"track": 2.0}, "outn": {"track": 2.0},
            "vdd_sf": {"track": 3.0, "trunk": 5.0, "trunks": 2},
            "vdd_bst": {"track": 2.0, "trunk": 6.0},
            "vdd_cs": {"track": 3.0, "trunk": 3.0},
            "vdd_bias": {"track": 1.0, "trunk": 2.0},
            "iref": {"track": 0.5},
        },
        "clear": ["Xcs_XCb3"],
        "gates": {"feeds": 2, "bar": 1.1, "strap": 0.7, "min_ng": 8, "stagger": True},
        "resistance": {
            "rfin": {"to": ["Xcg_XM1", "Xcs_XCb3", "Xboost_XCb2"]},
            "x": {"to": ["Xcg_XM1", "Xcs_XCb3", "Xboost_XCb2"]},
            "g3": {"from": "Xcs_XCb3", "to": ["Xcs_XM3"]},
            "gnd": {"to": ["Xcs_XM3", "Xsf_XMS?", "Xboost_XM2"]},
            "gnd_cs": {"to": ["Xcs_XM3"]},
            "n1": {"to": ["Xcg_XR1"]},
            "n3": {"to": ["Xcs_XR3"]},
            "d3": {"from": "Xcs_XR3", "to": ["Xcs_XM3c"]},
            "vdd_bst": {"to": ["Xboost_XR2"]},
            "vdd_sf": {"to": ["Xsf_XMF?"]},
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
        "ports": {"iref": "W", "vdd_bias": "N", "gnd": "S",
                  "vb_cg": "E", "vb_bst": "E", "vb_cs": "E", "vb_cas": "E", "vb_sf": "E"},
        "nets": {"gnd": {"track": 1.0, "trunk": 2.0}, "vdd_bias": {"track": 1.0, "trunk": 2.0}},
    },
}
