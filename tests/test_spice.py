import pytest

from measure.spice import BenchError, simulate_all


def rc_deck(resistance, product):
    return "\n".join([f"rc {resistance}", "v1 in 0 dc 1", f"r1 in out {resistance}", "c1 out 0 1p",
                      ".control", "set num_threads=1", "op", f"wrdata {product} v(out)", ".endc", ".end", ""])


def test_every_deck_runs_and_writes_its_product(tmp_path):
    runs = [(f"rc_{k}", rc_deck(1000 * (k + 1), f"rc_{k}.txt"), [f"rc_{k}.txt"]) for k in range(5)]
    simulate_all(tmp_path, runs, 2)
    for name, _, products in runs:
        assert (tmp_path / products[0]).stat().st_size > 0
        assert (tmp_path / f"{name}.log").exists()


def test_a_failing_deck_raises_after_the_others_ran(tmp_path):
    runs = [("good_0", rc_deck(1000, "good_0.txt"), ["good_0.txt"]),
            ("bad", "bad\nv1 in 0 dc 1\nx1 in 0 nosuchcell\n.end\n", ["bad.txt"]),
            ("good_1", rc_deck(2000, "good_1.txt"), ["good_1.txt"])]
    with pytest.raises(BenchError, match="bad"):
        simulate_all(tmp_path, runs, 3)
    assert (tmp_path / "good_1.txt").exists()


def test_a_missing_product_raises(tmp_path):
    with pytest.raises(BenchError, match="wrote no"):
        simulate_all(tmp_path, [("quiet", rc_deck(1000, "other.txt"), ["expected.txt"])], 1)


def test_no_jobs_is_refused(tmp_path):
    with pytest.raises(ValueError):
        simulate_all(tmp_path, [], 0)
