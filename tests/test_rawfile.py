# ---------------------------------------------------------------------------
# test_rawfile.py    Raw-file reader tests
# ---------------------------------------------------------------------------

import pytest

from cutwake import rawfile


def test_binary_transient(simulate):
    plot = rawfile.plot(simulate("rc_step.sp"), "Transient")
    assert plot.names == ["time", "v(in)", "v(out)"]
    assert plot["time"][0] == 0.0
    assert plot["v(in)"][-1] == pytest.approx(1.8)


def test_ascii_matches_binary(simulate, tmp_path):
    binary = rawfile.plot(simulate("rc_step.sp"), "Transient")
    lines = ["Title: ascii copy", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(binary.names)}", f"No. Points: {len(binary['time'])}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(binary.names)]
    lines.append("Values:")
    for point in range(len(binary["time"])):
        for index, name in enumerate(binary.names):
            lines.append((f" {point}" if index == 0 else "") + f"\t{binary[name][point]:.15e}")
    path = tmp_path / "ascii.raw"
    path.write_text("\n".join(lines) + "\n")
    ascii_plot = rawfile.plot(path, "Transient")
    assert list(ascii_plot["v(out)"]) == pytest.approx(list(binary["v(out)"]))


def test_truncated_file_fails(simulate, tmp_path):
    blob = simulate("rc_step.sp").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[: len(blob) - 100])
    with pytest.raises(rawfile.RawFileError, match="cut short"):
        rawfile.read(cut)


def test_garbled_header_fails(simulate, tmp_path):
    text = simulate("rc_step.sp").read_bytes().replace(b"No. Points:", b"No. Pts:")
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(text)
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(garbled)


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(rawfile.RawFileError, match="empty"):
        rawfile.read(empty)


def test_missing_vector_is_named(simulate):
    plot = rawfile.plot(simulate("rc_step.sp"), "Transient")
    with pytest.raises(KeyError, match="v\\(nothere\\)"):
        plot["v(nothere)"]
