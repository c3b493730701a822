import numpy as np
import pytest

from rf.readers import RfError, find_plot, read_raw, read_touchstone

# Raw files


def test_ascii_and_binary_raw_agree(attenuator_noise):
    for name in ("ac", "noise"):
        binary = read_raw(attenuator_noise / f"{name}.raw")
        ascii = read_raw(attenuator_noise / f"{name}_ascii.raw")
        assert len(binary) == len(ascii) == 1
        assert binary[0].variables == ascii[0].variables
        assert binary[0].complex == ascii[0].complex == (name == "ac")
        for vector in binary[0].variables:
            assert binary[0].vectors[vector] == pytest.approx(ascii[0].vectors[vector], rel=1e-14)


def test_raw_with_two_plots(attenuator_noise, tmp_path):
    joined = tmp_path / "both.raw"
    joined.write_bytes((attenuator_noise / "ac.raw").read_bytes()
                       + (attenuator_noise / "noise_ascii.raw").read_bytes())
    plots = read_raw(joined)
    assert [plot.name for plot in plots] == ["AC Analysis", "Noise Spectral Density Curves"]
    assert find_plot(joined, plots, "onoise_spectrum") is plots[1]
    assert find_plot(joined, plots, "V(RFOUT)") is plots[0]


@pytest.mark.parametrize("name", ["sp.raw", "sp_ascii.raw"])
def test_sp_raw(attenuator_plots, name):
    plot, = read_raw(attenuator_plots / name)
    assert plot.name == "SP Analysis" and plot.complex and plot.points == 991
    assert plot.variables[:5] == ["frequency", "s_1_1", "s_1_2", "s_2_1", "s_2_2"]
    assert plot.types[1] == "s-param"
    assert np.real(plot.scale[[0, -1]]) == pytest.approx([0.1e9, 10e9])
    assert np.abs(plot.vectors["s_2_1"]) == pytest.approx(np.full(991, 0.5012), abs=1e-4)
    assert np.abs(plot.vectors["s_1_1"]).max() < 1e-3


def test_plots_written_together(attenuator_plots):
    binary = read_raw(attenuator_plots / "plots.raw")
    ascii = read_raw(attenuator_plots / "plots_ascii.raw")
    alone, = read_raw(attenuator_plots / "sp.raw")
    names = ["SP Analysis", "Noise Spectral Density Curves", "Integrated Noise"]
    assert [plot.name for plot in binary] == [plot.name for plot in ascii] == names
    assert [plot.points for plot in binary] == [991, 9, 1]
    assert [plot.complex for plot in binary] == [True, False, False]
    assert binary[0].variables == alone.variables
    for vector in alone.variables:
        assert np.array_equal(binary[0].vectors[vector], alone.vectors[vector])
    for mine, theirs in zip(binary, ascii):
        assert mine.variables == theirs.variables
        for vector in mine.variables:
            assert mine.vectors[vector] == pytest.approx(theirs.vectors[vector], rel=1e-14, abs=1e-300)
    spectrum = find_plot("plots.raw", binary, "onoise_spectrum")
    assert spectrum is binary[1] and np.all(spectrum.vectors["onoise_spectrum"] > 0)


def test_cut_plot_header(attenuator_plots, tmp_path):
    data = (attenuator_plots / "plots_ascii.raw").read_bytes()
    last = data.rindex(b"Variables:")
    (tmp_path / "plots.raw").write_bytes(data[:last])
    with pytest.raises(RfError, match="plots.raw: holds 3 plot headers and spicelib read 2 plots"):
        read_raw(tmp_path / "plots.raw")


def garble(source, target, old, new):
    data = source.read_bytes()
    assert old in data
    target.write_bytes(data.replace(old, new, 1))
    return target


# spicelib reads ASCII values while it reads the header, so a short ASCII
# plot fails before its point count is known
@pytest.mark.parametrize("name, message", [
    ("noise.raw", "header promises 2 points"),
    ("noise_ascii.raw", "end of file encountered too early"),
    ("ac.raw", "header promises 2 points"),
    ("ac_ascii.raw", "end of file encountered too early"),
])
def test_raw_promising_more_points(attenuator_noise, tmp_path, name, message):
    path = garble(attenuator_noise / name, tmp_path / name, b"No. Points: 1", b"No. Points: 2")
    with pytest.raises(RfError, match=f"{name}: .*{message}"):
        read_raw(path)


@pytest.mark.parametrize("name", ["noise.raw", "noise_ascii.raw"])
def test_raw_promising_more_variables(attenuator_noise, tmp_path, name):
    path = garble(attenuator_noise / name, tmp_path / name, b"No. Variables: 12", b"No. Variables: 13")
    with pytest.raises(RfError, match=f"{name}: .*(lists 12|is not '12 NAME TYPE')"):
        read_raw(path)


def test_truncated_binary_raw(attenuator_noise, tmp_path):
    data = (attenuator_noise / "noise.raw").read_bytes()
    (tmp_path / "noise.raw").write_bytes(data[:-20])
    with pytest.raises(RfError, match="header promises 1 points .*Not enough data in the binary section"):
        read_raw(tmp_path / "noise.raw")


def test_raw_value_not_a_number(attenuator_noise, tmp_path):
    text = (attenuator_noise / "ac_ascii.raw").read_text()
    value = text.rstrip().splitlines()[-1].strip()
    (tmp_path / "ac.raw").write_text(text.replace(value, "2.5o6e-01,0.0"))
    with pytest.raises(RfError, match="ac.raw: .*could not convert string to float: '2.5o6e-01'"):
        read_raw(tmp_path / "ac.raw")


def test_raw_garbled_header(attenuator_noise, tmp_path):
    path = garble(attenuator_noise / "noise.raw", tmp_path / "noise.raw", b"Flags: real", b"Flags real")
    with pytest.raises(RfError, match="noise.raw: a plot header has no 'Flags:' line"):
        read_raw(path)


@pytest.mark.parametrize("old, new, message", [
    (b"Flags: real", b"Flags: spline", "unknown flags 'spline'"),
    (b"No. Points: 1\n", b"No. Points: 1\nDimensions: 1,1\n", "multi-dimensional plots are not supported"),
    (b"onoise_r1_thermal", b"onoise_r1_1overf", "variable names repeat"),
])
def test_raw_header_spicelib_lets_pass(attenuator_noise, tmp_path, old, new, message):
    path = garble(attenuator_noise / "noise_ascii.raw", tmp_path / "noise.raw", old, new)
    with pytest.raises(RfError, match=f"noise.raw: plot 'Noise Spectral Density Curves': {message}"):
        read_raw(path)


def test_empty_and_missing_raw(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RfError, match="empty.raw: file is empty"):
        read_raw(tmp_path / "empty.raw")
    with pytest.raises(RfError, match="gone.raw: cannot be read"):
        read_raw(tmp_path / "gone.raw")


# Touchstone files


def test_touchstone_reads_as_written(attenuator_s2p):
    network = read_touchstone(attenuator_s2p)
    assert len(network.f) == 991
    assert network.f[0] == pytest.approx(0.1e9) and network.f[-1] == pytest.approx(10e9)
    assert np.abs(network.s[:, 1, 0]) == pytest.approx(np.full(991, 0.5012), abs=1e-4)


def touchstone_variant(source, target, change):
    lines = source.read_text().splitlines()
    target.write_text("\n".join(change(lines)) + "\n")
    return target


def replace_in_row(lines, row, old, new):
    assert old in lines[row]
    lines[row] = lines[row].replace(old, new, 1)
    return lines


@pytest.mark.parametrize("change, message", [
    (lambda lines: replace_in_row(lines, 200, "5.012000e-01", "5.0l2000e-01"),
     r"line 201: '5.0l2000e-01' is not a number"),
    (lambda lines: lines[:-1] + [lines[-1].rsplit(None, 2)[0]], "line 996: holds 7 values"),
    (lambda lines: [line for line in lines if not line.startswith("#")], "holds 0 option lines"),
    (lambda lines: [line for line in lines if line.startswith(("!", "#"))], "holds no data rows"),
])
def test_garbled_touchstone(attenuator_s2p, tmp_path, change, message):
    path = touchstone_variant(attenuator_s2p, tmp_path / "garbled.s2p", change)
    with pytest.raises(RfError, match=f"garbled.s2p: {message}"):
        read_touchstone(path)


def test_empty_and_missing_touchstone(tmp_path):
    (tmp_path / "empty.s2p").write_text("")
    with pytest.raises(RfError, match="empty.s2p: file is empty"):
        read_touchstone(tmp_path / "empty.s2p")
    with pytest.raises(RfError, match="gone.s2p: cannot be read"):
        read_touchstone(tmp_path / "gone.s2p")
