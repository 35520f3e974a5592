# ------------------------------------------------------------------------------
# test_cirecords.py  known answers for the record count of a run
# ------------------------------------------------------------------------------

import textwrap

import pytest

from nakim import cirecords

STIMULATOR = textwrap.dedent("""\
    .param tfirst    = 601u
    .param tphase    = 500u
    .param tgap      = 50u
    """)


def deck(stop):
    return f"title\n.include $ROOT/benches/stimulator.inc\n.control\ntran 5u {stop} uic\n.endc\n.end\n"


CONFIG = textwrap.dedent("""\
    [[corner]]
    name = "typical"
    [[corner]]
    name = "slow"
    [[corner]]
    name = "fast"

    [[bench]]
    name = "long"
    deck = "benches/long.sp"
    [[bench]]
    name = "short"
    deck = "benches/short.sp"
    [[bench]]
    name = "model"
    command = "python3 -m nakim.modelbench"

    [[spec]]
    name = "long_row"
    figure = "long.x"
    [[spec]]
    name = "long_other"
    figure = "long.y"
    [[spec]]
    name = "short_row"
    figure = "short.x"
    samples = 16
    corners = ["typical"]
    [[spec]]
    name = "model_row"
    figure = "model.x"

    [[fault]]
    name = "slip"
    patch = "tests/faults/slip.patch"
    fails = "spec:model_row"
    """)


def project(tmp_path, long="56.15m", short="8.15m", config=CONFIG):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "stimulator.inc").write_text(STIMULATOR)
    (tmp_path / "benches" / "long.sp").write_text(deck(long))
    (tmp_path / "benches" / "short.sp").write_text(deck(short))
    (tmp_path / "benches" / "model_record.sp").write_text(deck("8.15m"))
    (tmp_path / "benches" / "model_edges.sp").write_text(deck("1.8m"))
    (tmp_path / "run.toml").write_text(config)
    return cirecords.load("run.toml", str(tmp_path))


def test_deck_records_known_answer():
    assert cirecords.deck_records(deck("56.15m")) == 7
    assert cirecords.deck_records(deck("16.15m")) == 2
    assert cirecords.deck_records(deck("8.15m")) == 1
    # the first VALID comes at 8.001 ms
    assert cirecords.deck_records(deck("7.9m")) == 0
    assert cirecords.deck_records("title\ntran 5u 56.15m uic\n") == 0


def test_deck_records_reads_expressions():
    text = deck("{tfirst+tphase+tgap+tphase+75u}").replace("tran", ".tran")
    assert cirecords.deck_records(text, STIMULATOR) == 0
    assert cirecords.deck_records(deck("{tfirst+16m}"), STIMULATOR) == 2


def test_count_known_answer(tmp_path):
    found = cirecords.count(project(tmp_path), str(tmp_path))
    # two rows on one bench run it once a corner
    assert found["long"] == 21
    assert found["short"] == 16
    assert found["model"] == 3
    assert found["fault slip"] == 3
    assert sum(found.values()) == 43


def test_count_follows_the_decks(tmp_path):
    found = cirecords.count(project(tmp_path, long="16.15m", short="24.15m"), str(tmp_path))
    assert found["long"] == 6
    assert found["short"] == 48


def test_missing_deck_fails(tmp_path):
    config = project(tmp_path)
    (tmp_path / "benches" / "long.sp").unlink()
    with pytest.raises(cirecords.CountError):
        cirecords.count(config, str(tmp_path))


def test_garbled_deck_fails(tmp_path):
    config = project(tmp_path, long="lots")
    with pytest.raises(cirecords.CountError):
        cirecords.count(config, str(tmp_path))
    (tmp_path / "benches" / "long.sp").write_text(".include stimulator.inc\n")
    with pytest.raises(cirecords.CountError):
        cirecords.count(config, str(tmp_path))


def test_unknown_bench_or_fault_fails(tmp_path):
    config = project(tmp_path, config=CONFIG.replace('figure = "short.x"', 'figure = "nowhere.x"'))
    with pytest.raises(cirecords.CountError):
        cirecords.count(config, str(tmp_path))
    (tmp_path / "run.toml").write_text(CONFIG.replace("spec:model_row", "spec:no_row"))
    with pytest.raises(cirecords.CountError):
        cirecords.count(cirecords.load("run.toml", str(tmp_path)), str(tmp_path))


def test_garbled_configuration_fails(tmp_path):
    project(tmp_path)
    (tmp_path / "run.toml").write_text("[[corner]\nname = ")
    with pytest.raises(cirecords.CountError):
        cirecords.load("run.toml", str(tmp_path))


def test_configured_run_within_the_budget():
    found = cirecords.count(cirecords.load("signoff/nakim.toml"))
    assert sum(found.values()) <= 45
