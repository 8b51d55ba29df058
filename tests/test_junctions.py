import math

import numpy as np
import pytest

from metsdd import junctions, post
from metsdd.measure import MeasureError
from metsdd.spicedata import DataError

# A channel with one block on each analog supply: an input device on vddi whose drain a cascode NMOS
# joins to a load on vdda, and a follower on vddi with its own well.
CHANNEL = """\
.subckt metsdd_channel in out out_fb pre_out pre_fb iref bias_en reset tsel supply_ok vddi vdda vddd vss
xa in pre_out bias_en vddi vdda vss front
xb pre_out out vdda vss back
.ends metsdd_channel
"""
FRONT = """\
.subckt front in pre_out bias_en vddi vdda vss
XM1 fold in vddi vddi sg13_hv_pmos w=1u l=1u
XMcas mid bias_en fold vss sg13_hv_nmos w=1u l=1u
XMload mid bias_en vdda vdda sg13_hv_pmos w=1u l=1u
XMfol vss mid pre_out pre_out sg13_hv_pmos w=1u l=1u
XMsrc pre_out bias_en vddi vddi sg13_hv_pmos w=1u l=1u
.ends front
"""
BACK = """\
.subckt back pre_out out vdda vss
XR1 pre_out series vss rhigh w=1u l=10u
XMsw series out out_mid vdda sg13_hv_pmos w=1u l=1u
.ends back
"""


def write_circuits(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in (("metsdd_channel", CHANNEL), ("front", FRONT), ("back", BACK)):
        (folder / f"{name}.spice").write_text(text)
    return folder


def test_junctions_of_a_known_netlist(tmp_path):
    listed = junctions.junctions(write_circuits(tmp_path / "circuits"))
    between = {(diffusion, well): names for diffusion, well, names, crossing in listed if crossing}
    # fold and mid are joined through the cascode's channel, so each is driven from both supplies;
    # series and out_mid reach vddi through the resistor and pre_out, and sit in a vdda well
    assert between == {
        ("xch.xa.fold", "vddi"): ["xa.XM1"],
        ("xch.xa.mid", "vdda"): ["xa.XMload"],
        ("xch.xb.out_mid", "vdda"): ["xb.XMsw"],
        ("xch.xb.series", "vdda"): ["xb.XMsw"],
    }
    everything = {(diffusion, well) for diffusion, well, _, _ in listed}
    assert ("pre_out", "vddi") in everything
    assert ("0", "pre_out") in everything


def test_supplies_stop_the_search(tmp_path):
    devices = junctions.flat_devices(write_circuits(tmp_path / "circuits"))
    reached = junctions.supply_domains(devices)
    assert reached["xch.xa.fold"] == {"vdda", "vddi"}
    assert reached["pre_out"] == {"vddi"}
    assert reached["xch.xa.mid"] == {"vdda", "vddi"}


def test_junctions_fail_on_a_port_count_mismatch(tmp_path):
    folder = write_circuits(tmp_path / "circuits")
    (folder / "front.spice").write_text(FRONT.replace("in pre_out bias_en vddi vdda vss\n", "in pre_out vddi vdda vss\n", 1))
    with pytest.raises(junctions.NetlistError):
        junctions.junctions(folder)


def test_junctions_fail_without_the_top_level(tmp_path):
    folder = write_circuits(tmp_path / "circuits")
    (folder / "metsdd_channel.spice").unlink()
    with pytest.raises(junctions.NetlistError):
        junctions.junctions(folder)


def test_the_committed_includes_match_the_schematics():
    for path, text in junctions.generated().items():
        assert path.read_text() == text, f"{path.name} is stale: run python3 -m metsdd.junctions"


def test_the_project_channel_has_junctions_between_the_domains():
    between = [entry for entry in junctions.junctions() if entry[3]]
    assert between, "the channel's schematics give no junction between vdda and vddi"
    assert all(well in junctions.DOMAINS for _, well, _, _ in between)


def test_record_missing_a_junction_or_garbled_fails(tmp_path):
    listed = [("a", "vdda", ["x.M1"], True), ("b", "vddi", ["x.M2"], False)]
    path = tmp_path / "junctions.txt"
    path.write_text("* diffusion well forward_v\na vdda 0.1\n")
    with pytest.raises(junctions.NetlistError, match="no figure"):
        junctions.read_record(path, listed)
    path.write_text("* diffusion well forward_v\na vdda 0.1\nb vddi nonsense\n")
    with pytest.raises(junctions.NetlistError):
        junctions.read_record(path, listed)
    with pytest.raises(junctions.NetlistError):
        junctions.read_record(tmp_path / "missing.txt", listed)


# the power-up post

def powerup_run(folder, forwards, monkeypatch, pre_out_step_mv=30.0):
    """A ready edge at 40 us after the later supply at 10 us, out settled, pre_out 30 mV high at the
    release and falling with 5 us, and one junction record."""
    folder.mkdir(parents=True, exist_ok=True)
    listed = [(diffusion, well, ["x.M"], crossing) for (diffusion, well, crossing) in forwards]
    monkeypatch.setattr(post, "junctions", lambda: listed)
    (folder / "run.log").write_text("No. of Data Rows : 10\n")
    (folder / "figures.txt").write_text(
        "out_settled_v = 1.2\npre_out_settled_v = 2.7\nt_start = 1e-05\nvddd_v = 1.2\n"
        "into_late_a = 3e-6\nidle_early_a = 2e-6\n"
    )
    t = np.linspace(0, 150e-6, 15001)
    ready = np.where(t > 50e-6, 1.2, 0.0)
    pre_out = 2.7 + pre_out_step_mv * 1e-3 * np.exp(-np.clip(t - 20e-6, 0, None) / 5e-6)
    rows = "\n".join(f"{a:.9e} {b:.9e} {c:.9e} {d:.9e}" for a, b, c, d in zip(t, np.full_like(t, 1.2), ready, pre_out))
    (folder / "wake.txt").write_text("time v(out) v(ready) v(pre_out)\n" + rows + "\n")
    (folder / "junctions.txt").write_text(
        "* diffusion well forward_v\n" + "".join(f"{d} {w} {v}\n" for (d, w, _), v in zip(forwards, forwards.values()))
    )
    return folder


def figures_of(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


@pytest.mark.parametrize("order", [(0.12, 0.35), (0.35, 0.12)])
def test_powerup_takes_the_largest_forward_voltage_between_the_domains(tmp_path, capsys, monkeypatch, order):
    forwards = {("a", "vdda", True): order[0], ("b", "vddi", True): order[1], ("c", "vddd", False): 0.7}
    post.powerup(powerup_run(tmp_path, forwards, monkeypatch))
    figures = figures_of(capsys.readouterr().out)
    assert figures["forward_mv"] == pytest.approx(350)
    assert figures["forward_all_mv"] == pytest.approx(700)
    assert figures["junctions_between"] == 2
    assert figures["into_late_ua"] == pytest.approx(3)
    assert figures["idle_early_ua"] == pytest.approx(2)
    assert figures["ready_us"] == pytest.approx(40, abs=0.02)
    # pre_out is 30 mV * exp(-30/5) = 0.074 mV high at ready
    assert figures["pre_out_after_ready_mv"] == pytest.approx(30 * math.exp(-6), rel=0.02)


def test_powerup_fails_with_no_junction_between_the_domains(tmp_path, monkeypatch):
    forwards = {("a", "vdda", False): 0.1}
    with pytest.raises(MeasureError):
        post.powerup(powerup_run(tmp_path, forwards, monkeypatch))


def test_wakeup_fails_without_pre_out(tmp_path, monkeypatch):
    folder = powerup_run(tmp_path, {("a", "vdda", True): 0.1}, monkeypatch)
    lines = (folder / "wake.txt").read_text().splitlines()
    (folder / "wake.txt").write_text("\n".join(" ".join(line.split()[:3]) for line in lines) + "\n")
    with pytest.raises(DataError):
        post.wakeup(folder)

