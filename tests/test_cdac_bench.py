# ---------------------------------------------------------------------------
# test_cdac_bench.py  group weights, DNL and the plate copy of the array bench
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from pecsar import cdac_bench

IDEAL = [1 << bit for bit in range(cdac_bench.BITS)]


def values(gains, phase=0.0):
    found = {}
    for bit, gain in enumerate(gains):
        found[f"gain_{bit}"] = gain
        found[f"phase_{bit}"] = phase
    return found


# DNL from group weights

def test_ideal_weights_give_no_dnl_at_any_scale():
    for scale in (1.0, 2.0, 1.7e-4):
        errors = cdac_bench.dnl(np.array(IDEAL) * scale)
        assert len(errors) == 1023
        assert np.max(np.abs(errors)) < 1e-12


def test_heavy_msb_gives_one_lsb_at_mid_code():
    # 513 against 511 below it, with the LSB at 1024/1023
    weights = list(IDEAL)
    weights[9] = 513
    errors = cdac_bench.dnl(weights)
    assert errors[511] == pytest.approx(2 * 1023 / 1024 - 1, abs=1e-9)
    assert cdac_bench.worst(errors) == pytest.approx(0.998047, abs=1e-6)


@pytest.mark.parametrize("lsb_weight, up, down", [(1.1, 0.099892, -0.100088), (0.9, 0.100108, -0.099912)])
def test_lsb_group_error_picks_the_larger_side(lsb_weight, up, down):
    # Codes without a carry step by the group 0 weight, every carry by 2 less
    # than it. The LSB is (1022 + w0)/1023, so the two sides differ slightly.
    weights = list(IDEAL)
    weights[0] = lsb_weight
    errors = cdac_bench.dnl(weights)
    assert errors[0::2] == pytest.approx(lsb_weight / ((1022 + lsb_weight) / 1023) - 1, abs=1e-9)
    assert sorted({round(error, 6) for error in errors}) == [min(up, down), max(up, down)]
    larger = up if abs(up) > abs(down) else down
    assert cdac_bench.worst(errors) == pytest.approx(larger, abs=1e-6)


@pytest.mark.parametrize("bad", [IDEAL[:9], IDEAL[:9] + [-512], IDEAL[:9] + [np.nan], IDEAL[:9] + [0]])
def test_bad_weights_fail(bad):
    with pytest.raises(cdac_bench.BenchError):
        cdac_bench.dnl(bad)


# Gains read from the run

def test_gains_are_read_in_bit_order():
    gains = cdac_bench.weights(values([bit + 1.0 for bit in range(10)]))
    assert list(gains) == [bit + 1.0 for bit in range(10)]


@pytest.mark.parametrize("edit", [
    lambda found: found.pop("gain_3"),
    lambda found: found.update(gain_3="garbled"),
    lambda found: found.update(gain_3=-0.01),
    lambda found: found.update(phase_3=0.5),
])
def test_missing_garbled_negative_or_unsettled_gain_fails(edit):
    found = values([0.001 * (1 << bit) for bit in range(10)])
    edit(found)
    with pytest.raises(cdac_bench.BenchError):
        cdac_bench.weights(found)


# Plate copy of the extracted array

NETLIST = """* extracted
.subckt pecsar_cdac TOP B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 DUM
+ VDD VSS
{body}
.ends
"""


def body(plates):
    return "\n".join(f"X{n} TOP {plate} sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5" for n, plate in enumerate(plates))


def test_plate_copy_brings_out_every_plate():
    text = NETLIST.format(body=body([f"bot{bit}" for bit in range(10)]))
    copy = cdac_bench.plate_copy(text)
    header = copy.split("\n")[0].split()
    assert header[:2] == [".subckt", "pecsar_cdac_plates"]
    assert header[2:] == "TOP B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 DUM VDD VSS".split() + cdac_bench.PLATES
    assert copy.rstrip().endswith(".ends pecsar_cdac_plates")


@pytest.mark.parametrize("text", [
    NETLIST.format(body=body([f"bot{bit}" for bit in range(9)])),
    NETLIST.format(body=body([f"bot{bit}" for bit in range(10)])).replace(".ends", ""),
    "* nothing here\n",
    NETLIST.replace("TOP B9", "B9 TOP").format(body=body([f"bot{bit}" for bit in range(10)])),
])
def test_plate_copy_refuses_a_broken_netlist(text):
    with pytest.raises(cdac_bench.BenchError):
        cdac_bench.plate_copy(text)
