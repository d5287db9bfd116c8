from measure.results_table import table


def test_worst_of_samples_either_way_and_status(tmp_path):
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "dnl,tt_27C_1v20 sample 1,0.5,LSB,schematic\n"
        "dnl,tt_27C_1v20 sample 2,0.7,LSB,schematic\n"
        "dnl,ff_85C_1v32 sample 1,1.2,LSB,schematic\n"
        "sndr,tt_27C_1v20 sample 1,57.5,dB,schematic\n"
        "sndr,tt_27C_1v20 sample 2,56.5,dB,schematic\n"
        "power,tt_27C_1v20,0.6,mW,schematic\n")
    lines = {line.split(" | ")[0][2:]: line for line in table(tmp_path).splitlines()[2:]}
    assert lines["dnl"] == "| dnl | at most 0.95 LSB | 0.7 |  | 1.2 | missed at ff_85C_1v32 |"
    assert lines["sndr"] == "| sndr | at least 56 dB | 56.5 |  |  | met |"
    assert lines["power"].endswith("| met |")
    assert lines["wakeup"].endswith("| no value |")
