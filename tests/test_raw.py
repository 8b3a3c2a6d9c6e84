import numpy as np
import pytest

from dowse.simulation import raw
from dowse.simulation.raw import RawError


def plot_bytes(names, rows, flags="real", points=None, count=None):
    header = [
        "Title: * test", "Date: today", "Plotname: DC transfer characteristic", f"Flags: {flags}",
        f"No. Variables: {len(names) if count is None else count}",
        f"No. Points: {len(rows) if points is None else points}", "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = np.asarray(rows, dtype="<f8").tobytes()
    return ("\n".join(header) + "\nBinary:\n").encode() + data


def test_two_plots(tmp_path):
    path = tmp_path / "two.raw"
    path.write_bytes(plot_bytes(["v(v-sweep)", "v(@n.x1.nm[vth])"], [[0, 0.3], [0.1, 0.31]])
                     + plot_bytes(["v(v-sweep)", "i(@n.x1.nm[ids])"], [[0, 1e-9]]))
    plots = raw.read(path)
    assert len(plots) == 2
    assert list(plots[0]) == ["v(v-sweep)", "@n.x1.nm[vth]"]
    assert plots[0]["@n.x1.nm[vth]"].tolist() == [0.3, 0.31]
    assert plots[1]["@n.x1.nm[ids]"].tolist() == [1e-9]


def test_missing_file(tmp_path):
    with pytest.raises(RawError, match="No such file"):
        raw.read(tmp_path / "none.raw")


def test_empty_file(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError, match="empty"):
        raw.read(tmp_path / "empty.raw")


def test_cut_short(tmp_path):
    data = plot_bytes(["a", "b"], [[0, 1], [2, 3]])
    (tmp_path / "cut.raw").write_bytes(data[:-8])
    with pytest.raises(RawError, match="cut short"):
        raw.read(tmp_path / "cut.raw")


def test_count_disagrees(tmp_path):
    (tmp_path / "count.raw").write_bytes(plot_bytes(["a", "b"], [[0, 1]], count=3))
    with pytest.raises(RawError, match="3 variables declared, 2 listed"):
        raw.read(tmp_path / "count.raw")


def test_garbled_variable_line(tmp_path):
    data = plot_bytes(["a", "b"], [[0, 1]]).replace(b"\t1\tb\tvoltage", b"\tone b")
    (tmp_path / "garbled.raw").write_bytes(data)
    with pytest.raises(RawError, match="unreadable variable line"):
        raw.read(tmp_path / "garbled.raw")


def test_no_binary_marker(tmp_path):
    (tmp_path / "text.raw").write_bytes(b"Title: x\nVariables:\n\t0\ta\tvoltage\nValues:\n 0 1\n")
    with pytest.raises(RawError, match="no 'Binary:'"):
        raw.read(tmp_path / "text.raw")


def test_complex_refused(tmp_path):
    (tmp_path / "ac.raw").write_bytes(plot_bytes(["a"], [[0, 1]], flags="complex", points=1))
    with pytest.raises(RawError, match="complex"):
        raw.read(tmp_path / "ac.raw")


def test_missing_field(tmp_path):
    data = plot_bytes(["a"], [[0]]).replace(b"No. Points: 1\n", b"")
    (tmp_path / "field.raw").write_bytes(data)
    with pytest.raises(RawError, match="header field"):
        raw.read(tmp_path / "field.raw")
