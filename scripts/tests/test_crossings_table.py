import crossings_table


def test_a_stopped_run_and_a_missed_row_both_show(tmp_path):
    header = crossings_table.HEADER
    (tmp_path / "loop@ss_hot.log").write_text("")
    (tmp_path / "loop@ss_hot.md").write_text(header + "\n|---|\n| phase margin | at least 60 | 55.2 | deg | ss_hot | 55.2 | 70 | missed |\n")
    (tmp_path / "settle@ff_cold.log").write_text("settle ff_cold: ngspice: Error: Transient op failed\n")
    (tmp_path / "shifter@ff_cold.log").write_text("shifter ff_cold: t_rise_ns=0.43\nNot a sign-off. Schematic of level_shift\n")
    found = crossings_table.rows_of(tmp_path)
    assert [(bench, corner) for bench, corner, _ in found] == [("loop", "ss_hot"), ("settle", "ff_cold"),
                                                               ("shifter", "ff_cold")]
    assert found[0][2][-1] == "missed"
    assert found[1][2][0].startswith("no table")
    assert found[2][2][0].startswith("no row uses")


def test_the_page_names_the_extracted_blocks(tmp_path):
    config = tmp_path / "igula.toml"
    config.write_text('[[cell]]\nname = "ota"\nlayout = "build/layout/ota.gds"\n[[cell]]\nname = "mdac"\nschematic = "ip/mdac.sp"\n')
    target = tmp_path / "crossings.md"
    crossings_table.write([("loop", "ss_hot", ["pm", "at least 60", "70", "deg", "", "", "", "met"])], "abc1234",
                          crossings_table.drawn(config), target)
    text = target.read_text()
    assert "extracted ota and the schematic of every other block at commit abc1234" in " ".join(text.split())
    assert "| loop | ss_hot | pm | at least 60 | 70 | deg | met |" in text
