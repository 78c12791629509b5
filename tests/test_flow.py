import pytest

from bench.flow import FlowError, count_drc, parse_figures

MEASURED = """\
[INFO ORD-0030] Using 2 thread(s).
figure setup slow 4.317797352983986
figure hold slow 0.6637740545090655
figure setup fast 4.823236613291213
figure hold fast 0.16197266208951305
figure unannotated 0
figure unrouted 0
[INFO ANT-0002] Found 0 net violations.
figure antenna 0
figure drc 2
"""

VIOLATIONS = """\
violation type: Short
\tsrcs: inst:input2 net:net1
\tbbox = (8.8850, 22.5250) - (9.0550, 22.6950) on Layer li1
violation type: Min Area
\tsrcs: net:comp
\tbbox = (5.6650, 22.8650) - (5.8350, 23.0350) on Layer li1
"""


def test_known_figures():
    figures = parse_figures(MEASURED)
    assert figures[("setup", "slow")] == pytest.approx(4.3178, abs=1e-4)
    assert figures[("hold", "fast")] == pytest.approx(0.16197, abs=1e-5)
    assert figures[("drc", None)] == 2


def test_missing_figure_fails():
    text = MEASURED.replace("figure hold fast 0.16197266208951305\n", "")
    with pytest.raises(FlowError, match="hold fast"):
        parse_figures(text)


def test_empty_output_fails():
    with pytest.raises(FlowError, match="missing"):
        parse_figures("")


@pytest.mark.parametrize("original, garbled", [
    ("figure hold fast 0.16197266208951305", "figure hold fast INF"),
    ("figure hold fast 0.16197266208951305", "figure hold fast 1e+30"),
    ("figure hold fast 0.16197266208951305", "figure hold fast nan"),
    ("figure hold fast 0.16197266208951305", "figure hold fast"),
    ("figure setup slow 4.317797352983986", "figure setup slow 4.3 ns"),
    ("figure antenna 0", "figure antenna 1.5"),
    ("figure antenna 0", "figure antenna -1"),
])
def test_garbled_figure_fails(original, garbled):
    with pytest.raises(FlowError):
        parse_figures(MEASURED.replace(original, garbled))


def test_repeated_figure_fails():
    with pytest.raises(FlowError, match="twice"):
        parse_figures(MEASURED + "figure drc 0\n")


def test_known_drc_report(tmp_path):
    report = tmp_path / "drc.rpt"
    report.write_text(VIOLATIONS)
    assert count_drc(report) == 2


def test_clean_drc_report(tmp_path):
    report = tmp_path / "drc.rpt"
    report.write_text("")
    assert count_drc(report) == 0


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        count_drc(tmp_path / "drc.rpt")


def test_cut_drc_report_fails(tmp_path):
    report = tmp_path / "drc.rpt"
    report.write_text(VIOLATIONS.rsplit("\n", 2)[0] + "\n")
    with pytest.raises(FlowError):
        count_drc(report)


def test_garbled_drc_report_fails(tmp_path):
    report = tmp_path / "drc.rpt"
    report.write_text(VIOLATIONS.replace("bbox = (8.8850", "box (8.8850"))
    with pytest.raises(FlowError, match="unparsed"):
        count_drc(report)
