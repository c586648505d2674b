import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flow_metrics  # noqa: E402


def write(path, **metrics):
    path.write_text(json.dumps(metrics))
    return path


def test_counts_routing_and_antenna(tmp_path):
    path = write(tmp_path / "route.json", **{
        "detailedroute__route__drc_errors__iter:0": 838,
        "detailedroute__route__drc_errors": 3,
        "detailedroute__antenna__violating__nets": 2,
    })
    assert flow_metrics.route_violations(path) == 5


def test_clean_route(tmp_path):
    path = write(tmp_path / "route.json", detailedroute__route__drc_errors=0,
                 detailedroute__antenna__violating__nets=0)
    assert flow_metrics.route_violations(path) == 0


def test_missing_key_fails(tmp_path):
    path = write(tmp_path / "route.json", detailedroute__route__drc_errors=0)
    with pytest.raises(KeyError):
        flow_metrics.route_violations(path)


def test_garbled_values_fail(tmp_path):
    path = write(tmp_path / "route.json", detailedroute__route__drc_errors="none",
                 detailedroute__antenna__violating__nets=0)
    with pytest.raises(ValueError):
        flow_metrics.route_violations(path)
    path.write_text("{not json")
    with pytest.raises(ValueError):
        flow_metrics.route_violations(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        flow_metrics.route_violations(tmp_path / "absent.json")
