"""raplock.results: the netlist of each figure, read from the run folder's cells file."""

import os

import pytest

from raplock import results


def write_run(root, bench, where, cells):
    folder = os.path.join(root, "spec", bench, where)
    os.makedirs(folder)
    with open(os.path.join(folder, "cells.spice"), "w") as fh:
        fh.write(f"* The cells of bench {bench}\n")
        for name, extracted in cells:
            fh.write(f"* {name}, extracted by Magic\n" if extracted else f"* {name}\n")
            fh.write(f".subckt {name} A B\n.ends {name}\n")
    return folder


def test_extracted_and_schematic_cells(tmp_path):
    folder = write_run(tmp_path, "wake", "tt", [("raplock_ring", True), ("raplock_dac", False),
                                                ("raplock_comb", True)])
    assert results.netlists(folder) == "extracted ring, comb; schematic dac"


def test_schematic_only(tmp_path):
    folder = write_run(tmp_path, "pd", "ff_hot", [("raplock_buf", False)])
    assert results.netlists(folder) == "schematic buf"


def test_sample_folder_found(tmp_path):
    write_run(tmp_path, "lock", os.path.join("samples", "tt_sample_3"), [("raplock_ring", True)])
    folder = results.run_folder(str(tmp_path), "lock", "tt_sample_3")
    assert folder.rstrip(os.sep).endswith("tt_sample_3")


def test_missing_run_folder_fails(tmp_path):
    write_run(tmp_path, "wake", "tt", [("raplock_ring", True)])
    with pytest.raises(FileNotFoundError):
        results.run_folder(str(tmp_path), "wake", "ss_cold")


def test_cells_file_without_subcircuit_fails(tmp_path):
    folder = os.path.join(tmp_path, "spec", "wake", "tt")
    os.makedirs(folder)
    with open(os.path.join(folder, "cells.spice"), "w") as fh:
        fh.write("* The cells of bench wake\n")
    with pytest.raises(ValueError):
        results.netlists(folder)


def test_margin_max_min_and_both():
    assert results.margin({"name": "a", "max": 8}, [2.5, 7.0]) == pytest.approx(1.0)
    assert results.margin({"name": "a", "max": 8}, [7.0, 2.5]) == pytest.approx(1.0)
    assert results.margin({"name": "b", "min": 18}, [40.0, 29.4]) == pytest.approx(11.4)
    assert results.margin({"name": "c", "min": -0.3, "max": 0.3}, [0.2, -0.05]) == pytest.approx(0.1)
    assert results.margin({"name": "c", "min": -0.3, "max": 0.3}, [-0.25, 0.05]) == pytest.approx(0.05)


def test_margin_negative_on_a_miss():
    assert results.margin({"name": "a", "max": 8}, [13.4, 2.5]) == pytest.approx(-5.4)


def test_margin_without_figure_or_limit_fails():
    with pytest.raises(ValueError):
        results.margin({"name": "a", "max": 8}, [])
    with pytest.raises(ValueError):
        results.margin({"name": "a"}, [1.0])
