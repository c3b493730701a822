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


def garble(source, target, old, new):
    data = source.read_bytes()
    assert old in data
    target.write_bytes(data.replace(old, new, 1))
    return target


@pytest.mark.parametrize("name", ["noise.raw", "noise_ascii.raw", "ac.raw", "ac_ascii.raw"])
def test_raw_promising_more_points(attenuator_noise, tmp_path, name):
    path = garble(attenuator_noise / name, tmp_path / name, b"No. Points: 1", b"No. Points: 2")
    with pytest.raises(RfError, match=f"{name}: header promises 2 points"):
        read_raw(path)


@pytest.mark.parametrize("name", ["noise.raw", "noise_ascii.raw"])
def test_raw_promising_more_variables(attenuator_noise, tmp_path, name):
    path = garble(attenuator_noise / name, tmp_path / name, b"No. Variables: 12", b"No. Variables: 13")
    with pytest.raises(RfError, match=f"{name}: .*(lists 12|is not '12 NAME TYPE')"):
        read_raw(path)


def test_truncated_binary_raw(attenuator_noise, tmp_path):
    data = (attenuator_noise / "noise.raw").read_bytes()
    (tmp_path / "noise.raw").write_bytes(data[:-20])
    with pytest.raises(RfError, match="binary data holds 0"):
        read_raw(tmp_path / "noise.raw")


def test_raw_value_not_a_number(attenuator_noise, tmp_path):
    text = (attenuator_noise / "ac_ascii.raw").read_text()
    value = text.rstrip().splitlines()[-1].strip()
    (tmp_path / "ac.raw").write_text(text.replace(value, "2.5o6e-01,0.0"))
    with pytest.raises(RfError, match="ac.raw: point 0 has a value '2.5o6e-01,0.0'"):
        read_raw(tmp_path / "ac.raw")


def test_raw_garbled_header(attenuator_noise, tmp_path):
    path = garble(attenuator_noise / "noise.raw", tmp_path / "noise.raw", b"Flags: real", b"Flags real")
    with pytest.raises(RfError, match="not 'Key: value'"):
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
