import pathlib
import re
import subprocess

import pytest

from fagre import post

ROOT = pathlib.Path(__file__).resolve().parent.parent
VALUE = re.compile(r"^(\w+) = (\S+)$")


def deck_values(tmp_path, deck, names, **params):
    """Parameters of a testbench as ngspice evaluates them, from its own .param and .func lines."""
    lines = []
    for path in (ROOT / "benches" / "range.spice", ROOT / "benches" / deck):
        lines += [line for line in path.read_text().splitlines() if line.startswith((".param", ".func"))]
    lines += [".param vdd=3.3"] + [f".param {key}={value}" for key, value in params.items()]
    lines.append(".csparam " + " ".join(f"{name}={{{name}}}" for name in names))
    control = [f'echo "{name} = $&{name}"' for name in names]
    text = "\n".join(["deck values", *lines, "v1 a 0 1", "r1 a 0 1k", ".control", "op", *control, ".endc", ".end", ""])
    (tmp_path / "values.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "values.sp"], cwd=tmp_path, capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        match = VALUE.match(line.strip())
        if match and match.group(1) in names:
            values[match.group(1)] = float(match.group(2))
    assert set(values) == set(names), result.stdout + result.stderr
    return values


@pytest.mark.parametrize("range_mev", [8, 16, 25, 40])
def test_channel_deck_places_the_events_where_the_post_reads_them(tmp_path, range_mev):
    names = ("linear", "over_low", "third_at", "fourth_at", "over_high", "fifth_at")
    values = deck_values(tmp_path, "channel.spice", names, range_mev=range_mev)
    events = post.channel_events(range_mev)
    assert values["linear"] == pytest.approx(events[0][1]) and values["over_low"] == pytest.approx(events[1][1])
    assert values["over_high"] == pytest.approx(events[3][1])
    for name, (start, _) in zip(("third_at", "fourth_at", "fifth_at"), events[2:]):
        assert values[name] == pytest.approx(start, abs=1e-12)


@pytest.mark.parametrize("range_mev", [8, 16, 25, 40])
def test_reset_deck_runs_the_line_energies_of_the_range(tmp_path, range_mev):
    names = ("line1", "line2", "line3", "line4", "line5")
    values = deck_values(tmp_path, "reset.spice", names, range_mev=range_mev)
    assert tuple(values[name] for name in names) == pytest.approx(post.RESET_LINES[range_mev])


def test_mode_change_deck_times_its_events_as_the_post_reads_them(tmp_path):
    names = ("change_at", "full_at", "over_at", "before1", "before0", "after1", "after0")
    values = deck_values(tmp_path, "mode_change.spice", names)
    assert values["change_at"] == pytest.approx(post.MODE_CHANGE_AT, abs=1e-12)
    assert values["full_at"] == pytest.approx(post.MODE_CHANGE_AT + post.MODE_FULL_AFTER, abs=1e-12)
    assert values["over_at"] == pytest.approx(post.MODE_CHANGE_AT + post.MODE_OVER_AFTER, abs=1e-12)
    assert (values["before1"], values["before0"]) == (0, 0)
    assert (values["after1"], values["after0"]) == (3.3, 3.3)


@pytest.mark.parametrize("range_mev", [8, 16, 25, 40])
def test_range_pins_carry_the_code_of_the_range(tmp_path, range_mev):
    values = deck_values(tmp_path, "fixture.spice", ("range1_level", "range0_level"), range_mev=range_mev)
    assert (values["range1_level"], values["range0_level"]) == post.RANGE_CODES[range_mev]


def test_linearity_and_tail_decks_sweep_the_shares_the_posts_read():
    for deck, shares in (("linearity.spice", post.LINEARITY_SHARES), ("tail.spice", post.TAIL_SHARES)):
        loops = re.findall(r"^foreach share (.+)$", (ROOT / "benches" / deck).read_text(), re.MULTILINE)
        assert len(loops) == 1
        assert [float(word) for word in loops[0].split()] == pytest.approx(shares)
