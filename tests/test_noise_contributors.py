"""Tests of the noise contributor ranking"""

from pathlib import Path

import pytest

from benches import noise_contributors as noise

CASE = Path(__file__).resolve().parent / "cases" / "noise_listing.txt"


def ranked_by_name(path, load=500.0):
    total, ranked = noise.contributors(noise.read_totals(path), load)
    return total, {name: (count, current, share) for name, count, current, share in ranked}, ranked


def test_known_listing_gives_devices_and_groups():
    total, by_name, ranked = ranked_by_name(CASE)
    assert total == pytest.approx(8.3666e-9, rel=1e-4)
    assert [row[0] for row in ranked[:3]] == ["n.xbias.xn0.nsg13_hv_nmos", "n.xcsa.xru.nsg13_hv_pmos",
                                              "n.xsteer*.xmc.nsg13_hv_pmos"]
    count, current, share = by_name["n.xbias.xn0.nsg13_hv_nmos"]
    assert count == 1 and current == pytest.approx(6e-9, rel=1e-6) and share == pytest.approx(9 / 17.5, rel=1e-5)
    count, current, share = by_name["n.xcsa.xru.nsg13_hv_pmos"]
    assert count == 2 and current == pytest.approx(8 ** 0.5 * 1e-6 / 500, rel=1e-6)
    assert share == pytest.approx(8 / 17.5, rel=1e-5)
    assert by_name["n.xsteer*.xmc.nsg13_hv_pmos"][0] == 2
    assert sum(row[3] for row in ranked) == pytest.approx(1, rel=1e-6)


def test_generators_are_not_counted_as_devices():
    devices = noise.device_totals(noise.read_totals(CASE))
    assert len(devices) == 6
    assert not any(name.endswith(("_flicker", "_idid", "_thermal")) for name in devices)


def test_current_follows_the_load():
    half, _, _ = ranked_by_name(CASE, load=250.0)
    full, _, _ = ranked_by_name(CASE, load=500.0)
    assert half == pytest.approx(2 * full, rel=1e-12)


@pytest.mark.parametrize("first, second", [(3.0e-6, 1.0e-6), (1.0e-6, 3.0e-6)])
def test_largest_comes_first_in_either_order(tmp_path, first, second):
    total = (first ** 2 + second ** 2) ** 0.5
    path = tmp_path / "listing.txt"
    path.write_text(f"onoise_total = {total:.9e}\n"
                    f"onoise_total_n.xa.nsg13_hv_nmos  = {first:.9e}\n"
                    f"onoise_total_n.xa.nsg13_hv_nmos_idid = {first:.9e}\n"
                    f"onoise_total_n.xb.nsg13_hv_nmos  = {second:.9e}\n"
                    f"onoise_total_n.xb.nsg13_hv_nmos_idid = {second:.9e}\n")
    _, _, ranked = ranked_by_name(path)
    expected = "n.xa.nsg13_hv_nmos" if first > second else "n.xb.nsg13_hv_nmos"
    assert ranked[0][0] == expected
    assert ranked[0][2] == pytest.approx(3e-6 / 500, rel=1e-6)


def test_labels_drop_the_simulator_prefix_and_model():
    assert noise.label("n.xbias.xn0.nsg13_hv_nmos") == "xbias.xn0"
    assert noise.label("r.xbias.xcdu.r1") == "xbias.xcdu"
    assert noise.label("rrefs") == "rrefs"


def test_missing_listing_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="not written"):
        noise.read_totals(tmp_path / "absent.txt")
    assert noise.main([str(tmp_path / "absent.txt")]) == 1


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("onoise_total = 4.183300e-06\n", ""), "no onoise_total"),
    (lambda text: text.replace("= 3.000000e-06", "= 3.0e-06x"), "unreadable"),
    (lambda text: text.replace("= 3.000000e-06", "= nan"), "unreadable"),
    (lambda text: text.replace("onoise_total = 4.183300e-06", "onoise_total = 8.366600e-06"), "add up"),
    (lambda text: "onoise_total = 1e-6\n", "no device"),
])
def test_garbled_listing_fails(tmp_path, edit, message):
    path = tmp_path / "listing.txt"
    path.write_text(edit(CASE.read_text()))
    with pytest.raises(noise.NoiseError, match=message):
        noise.contributors(noise.read_totals(path))
    assert noise.main([str(path)]) == 1


def test_command_line_prints_results(capsys):
    assert noise.main([str(CASE), "--top", "2"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "RESULT output noise 8.367 nA rms from 6 devices"
    assert out[1] == "RESULT contributor xbias.xn0: 6.000 nA rms, 51.4%"
    assert out[2] == "RESULT contributor xcsa.xru (2 devices): 5.657 nA rms, 45.7%"
    assert len(out) == 3
