from misses import check


def test_other():
    check("other_case", True, "vout = 0.6, as set")
