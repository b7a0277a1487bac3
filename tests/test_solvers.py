from bench import blocks, lane, spice


def deck_body(deck):
    return deck.partition("\n")[2]


def test_block_decks_name_sparse_and_get_no_klu():
    bits = [1, 0] * 20
    decks = [blocks.pulse_deck(bits, 1e-10, 4e-9, blocks.mismatch(), ".subckt rx_thdac\nNdiode ibias ibias 0 0 "
                               "nmos_rvt l=20n nfin=5\n.ends\n", 57.5e-12),
             blocks.offset_deck({name: 0 for name in blocks.THRESHOLDS}, 0.9e-9, blocks.mismatch()),
             blocks.gain_deck((0.1, -0.1), [0, 0], 0.55, 1e-9, ".subckt rx_thdac\nNdiode ibias ibias 0 0 "
                              "nmos_rvt l=20n nfin=5\n.ends\n")]
    for deck in decks:
        assert ".options sparse" in deck
        assert spice.solver(deck_body(deck)) == ""


def test_the_lane_takes_gear_at_2_ps_at_the_fast_process_alone():
    state = {"pi": 0, "taps": {tap: 0 for tap in blocks.TAPS}, "thresholds": {name: 0 for name in blocks.THRESHOLDS}}
    for corner, gear, step in (("fast", True, "2.0e-12"), ("fast:temp=125,vdd=0.665", True, "2.0e-12"),
                               ("typical", False, "4.0e-12"), ("slow", False, "4.0e-12")):
        deck = lane.lane_deck([1, 0] * 20, 1e-10, 4e-9, state, blocks.mismatch(), lane.lane_settings(corner))
        body = deck_body(deck)
        assert (".options method=gear" in body) == gear
        assert spice.solver(body) == ".options klu\n"
        assert f"tran 1p 4.0000e-09 0 {step}" in body
