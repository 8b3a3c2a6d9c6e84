import io
import math

import pytest

from dowse import cli, kit, spec
from dowse.equations import loops
from dowse.study import design
from dowse.equations.core import first_sizes, lookups, operating_point

DESIGN = "designs/capmult_m9.toml"


def test_loop_model_parts_by_hand():
    sizes = first_sizes(spec.load(DESIGN))
    corner = kit.CORNERS["slow_hot"]
    model = design.loop_model(sizes, corner, gm_a1=10e-6, cc=1e-12, buffer_current=1e-6)
    m1 = operating_point(lookups(corner)["nmos"], sizes.follower, 0.3)
    assert model.c == pytest.approx(11e-12)
    assert model.rc == pytest.approx(10e-12 / (m1.gm * 1e-12))
    output = operating_point(lookups(corner)["pmos"], sizes.buffer, 0.3)
    assert model.f_buffer == pytest.approx(output.gm / (2 * math.pi * 11 * m1.cgg))


def test_report_prints_window_rule_and_margins():
    out = io.StringIO()
    assert design.report(spec.load(DESIGN), out) == 0
    text = out.getvalue()
    for case in list(kit.CORNERS) + list(kit.CROSSINGS):
        assert f"\n{case} " in text
    assert "Chosen: v(IP) = " in text
    for corner in kit.CORNERS:
        assert any(line.startswith(corner) and "deg" not in line and len(line.split()) == 10
                   for line in text.splitlines())


def test_garbled_design_fails(capsys):
    assert cli.main(["study", "tests/cases/designs/garbled.toml"]) == 1
    assert "dowse study:" in capsys.readouterr().err


def test_device_gds_reads_nmos_at_same_length_and_gm_id():
    sizes = first_sizes(spec.load(DESIGN))
    look = lookups(kit.CORNERS["tt"])

    m3 = operating_point(look["pmos"], sizes.m3, 0.4, 0.25)
    gm_id = m3.gm / sizes.m3.current
    nmos = look["nmos"]
    per_amp = (nmos("gds", sizes.m3.l_um, vds=0.4, vsb=0.25, gm_id=gm_id)
               / nmos("id", sizes.m3.l_um, vds=0.4, vsb=0.25, gm_id=gm_id))
    assert loops.device_gds(look, sizes.m3, 0.4, 0.25) == pytest.approx(max(m3.gds, per_amp * sizes.m3.current))
    follower = operating_point(look["nmos"], sizes.follower, 0.4)
    assert loops.device_gds(look, sizes.follower, 0.4) == pytest.approx(follower.gds)


def test_ip_conductance_by_parts():
    from dowse.equations import headroom, loops

    sizes = first_sizes(spec.load(DESIGN))
    corner = kit.CORNERS["slow_hot"]
    parts = design.ip_conductance(sizes, corner, 0.374)
    nmos = lookups(corner)["nmos"]
    assert parts["vc_sink"] == pytest.approx(10 * headroom.sink_conductance(nmos, sizes.vc_sink, 0.374))
    assert parts["ip_sink"] == pytest.approx(headroom.sink_conductance(nmos, sizes.ip_sink, 0.374))
    assert 0 < parts["m3_drain"] < parts["ip_sink"]
    assert parts["a2"] == loops.IP_SHARES["a2"]


def test_in_conductance_by_parts():
    from dowse.equations import headroom, loops

    sizes = first_sizes(spec.load(DESIGN))
    corner = kit.CORNERS["tt"]
    look = lookups(corner)
    parts = design.in_conductance(sizes, corner, 0.4)
    assert parts["vr_sink"] == pytest.approx(10 * headroom.sink_conductance(look["nmos"], sizes.vc_sink, 0.4))

    source = sizes.in_source
    cascode = operating_point(look["pmos"], source.cascode, 0.4, 0.2)
    expected = loops.cascode_conductance(loops.device_gds(look, source.bottom, 0.2),
                                         loops.device_gds(look, source.cascode, 0.4, 0.2),
                                         cascode.gm, cascode.gmb, 1000.0)
    assert parts["in_source"] == pytest.approx(expected)

    # ten M5 units carry ten times the current of one at the same VDS, so ten times its gds
    one = operating_point(look["nmos"], sizes.mirror, 0.2)
    top = operating_point(look["nmos"], sizes.mirror_cascode, 0.4, 0.2)
    single = loops.cascode_conductance(one.gds, top.gds, top.gm, top.gmb)
    assert parts["m5_drain"] == pytest.approx(10 * single, rel=1e-3)


def test_mirror_by_hand():
    sizes = first_sizes(spec.load(DESIGN))
    corner = kit.CORNERS["slow_hot"]
    nmos = lookups(corner)["nmos"]
    m4 = operating_point(nmos, sizes.mirror, 0.2)
    cascode = operating_point(nmos, sizes.mirror_cascode, 0.3, 0.2)
    result = design.mirror(sizes, corner)
    assert result.pole_hz == pytest.approx(m4.gm / (2 * math.pi * (11 * m4.cgg + m4.cdd + cascode.cgg)))
    step = (0.54 - m4.vgs) * cascode.gds / (cascode.gm + cascode.gmb + cascode.gds)
    assert result.ratio_error == pytest.approx(step * m4.gds / 0.4e-6)
    assert result.ratio_error > 0
