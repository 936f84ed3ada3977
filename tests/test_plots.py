import pytest

from capspyk import plots
from capspyk.plots import PlotError

HEADER = "kind,process,temp_c,vdd_v,code,value,unit,checked_by"
RECORDS = [
    "rate,tt,27,0.35,1,74.6,kHz,codes bench at tt (extracted)",
    "rate,tt,0,0.35,1,52.1,kHz,none",
    "corner,ss,0,0.30,1,30.2,kHz,codes bench at slow (extracted)",
    "sigma,tt,27,0.35,8,6.1,%,mismatch bench at tt (extracted)",
]


def write_records(tmp_path, lines, header=HEADER):
    path = tmp_path / "records.csv"
    path.write_text("\n".join([header, *lines]) + "\n")
    return path


def write_post_log(tmp_path, codes):
    directory = tmp_path / "codes" / "tt"
    directory.mkdir(parents=True)
    lines = ["pulse_errors = 0", *(f"rate_c{code}_khz = {70.0 * code}" for code in codes)]
    (directory / "post.log").write_text("\n".join(lines) + "\n")


# model records

def test_records_read(tmp_path):
    records = plots.read_records(write_records(tmp_path, RECORDS))
    assert [record.kind for record in records] == ["rate", "rate", "corner", "sigma"]
    assert records[2].process == "ss" and records[2].vdd_v == 0.30 and records[2].value == 30.2
    assert plots.model_rates(records, "rate", "tt", 0, 0.35) == {1: 52.1}
    assert plots.model_rates(records, "corner", *plots.CORNERS["slow"]) == {1: 30.2}
    assert plots.model_rates(records, "corner", *plots.CORNERS["fast"]) == {}


def test_records_missing_column(tmp_path):
    header = "kind,process,temp_c,code,value,unit,checked_by"
    lines = [line.replace(",0.35,", ",").replace(",0.30,", ",") for line in RECORDS]
    with pytest.raises(PlotError, match=r"records.csv: no column 'vdd_v' in the header"):
        plots.read_records(write_records(tmp_path, lines, header))


def test_records_garbled_number(tmp_path):
    lines = [*RECORDS[:1], "rate,tt,0,0.35,1,52.l,kHz,none", *RECORDS[2:]]
    with pytest.raises(PlotError, match=r"records.csv:3: value is '52.l', not a number"):
        plots.read_records(write_records(tmp_path, lines))


def test_records_garbled_line(tmp_path):
    lines = [*RECORDS[:2], "corner,ss,0,0.30,1,30.2", *RECORDS[3:]]
    with pytest.raises(PlotError, match=r"records.csv:4: garbled line, 6 fields for 8 columns"):
        plots.read_records(write_records(tmp_path, lines))


def test_records_missing_file(tmp_path):
    with pytest.raises(PlotError, match=r"records.csv: missing file"):
        plots.read_records(tmp_path / "records.csv")


def test_full_curve_names_missing_codes(tmp_path):
    path = write_records(tmp_path, RECORDS)
    with pytest.raises(PlotError, match=r"no rate record at tt, 0 C and 0.35 V for code 2, 3, "):
        plots.full_curve(plots.read_records(path), path, "tt", 0, 0.35)


# codes bench runs

def test_rates_read(tmp_path):
    write_post_log(tmp_path, plots.CODES)
    rates = plots.read_rates(tmp_path, "tt")
    assert rates[1] == 70.0 and rates[15] == 1050.0 and len(rates) == 15


def test_rates_missing_code(tmp_path):
    write_post_log(tmp_path, range(1, 15))
    with pytest.raises(PlotError, match=r"post.log: no line 'rate_c15_khz = value'"):
        plots.read_rates(tmp_path, "tt")


def test_rates_missing_file(tmp_path):
    with pytest.raises(PlotError, match=r"post.log: missing file"):
        plots.read_rates(tmp_path, "slow")
