import numpy as np
import pytest

from mobius_vane import gain_table
from mobius_vane.figures import STATE_COUNT
from mobius_vane.gain_table import TableError, read_contents
from test_gain_table import amplifier_law, matched


# RUN FOLDERS
# The readers are replaced by known two-ports, keyed by the folder names that
# main() is given, so that a swapped --chain and --vga cannot pass.

@pytest.fixture
def runs(tmp_path, monkeypatch):
    law = amplifier_law()
    wanted = np.full(STATE_COUNT, 62)
    wanted[5], wanted[20] = 45, 35
    losses = 20 - (law[62] - law[wanted])
    chain = tmp_path / "chain_run"
    vga = tmp_path / "vga_run"

    def shifter(folder):
        if folder != chain:
            raise TableError(f"{folder}: not the chain's run")
        return matched(-losses)

    def amplifier(folder):
        if folder != vga:
            raise TableError(f"{folder}: not the VGA's run")
        return matched(law)

    monkeypatch.setattr(gain_table, "shifter_two_ports", shifter)
    monkeypatch.setattr(gain_table, "amplifier_two_ports", amplifier)
    return tmp_path, chain, vga, list(wanted)


def arguments(chain, vga, output, *more):
    return ["--chain", str(chain), "--vga", str(vga), "--output", str(output), *more]


# HEADER AND CODES

def test_serial_contents_are_headed_as_such_and_name_their_runs(runs, capsys):
    folder, chain, vga, wanted = runs
    output = folder / "merged.mem"

    assert gain_table.main(arguments(chain, vga, output, "--serial",
                                     "--source", "the chain of merged.toml at tt, revision abc1234")) == 0

    header = [line for line in output.read_text().splitlines() if line.startswith("//")]
    assert header[0].startswith("// Contents of gain_table for its serial port,")
    assert "Reset" not in header[0]
    assert "the chain of merged.toml at tt, revision abc1234" in header[1]
    assert read_contents(output) == wanted
    assert "codes 35 to 62" in capsys.readouterr().out


def test_reset_contents_keep_their_header(runs):
    folder, chain, vga, wanted = runs
    output = folder / "reset.mem"

    assert gain_table.main(arguments(chain, vga, output, "--source", "the signed-off runs")) == 0

    first = output.read_text().splitlines()[0]
    assert first.startswith("// Reset contents of gain_table,")
    assert read_contents(output) == wanted


def test_source_defaults_to_the_run_folders(runs):
    folder, chain, vga, _ = runs
    output = folder / "table.mem"

    assert gain_table.main(arguments(chain, vga, output, "--source", "  ")) == 0

    assert f"{chain} and {vga}" in output.read_text().splitlines()[1]


# REFUSALS

def test_swapped_runs_fail_and_write_nothing(runs, capsys):
    folder, chain, vga, _ = runs
    output = folder / "table.mem"

    assert gain_table.main(arguments(vga, chain, output, "--serial")) == 1

    assert "gain_table:" in capsys.readouterr().err
    assert not output.exists()


@pytest.mark.parametrize("missing", ["--chain", "--vga"])
def test_missing_run_argument_fails(runs, missing):
    folder, chain, vga, _ = runs
    words = arguments(chain, vga, folder / "table.mem")
    index = words.index(missing)
    del words[index:index + 2]

    with pytest.raises(SystemExit) as stop:
        gain_table.main(words)
    assert stop.value.code == 2
    assert not (folder / "table.mem").exists()


def test_missing_run_folders_fail_with_the_real_readers(tmp_path, capsys):
    output = tmp_path / "table.mem"

    assert gain_table.main(arguments(tmp_path / "absent_chain", tmp_path / "absent_vga", output, "--serial")) == 1

    assert "gain_table:" in capsys.readouterr().err
    assert not output.exists()
