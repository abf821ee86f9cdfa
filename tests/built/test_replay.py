"""The replay path: a cell's committed grid played back again equals its committed tables."""

import numpy as np

from hisens import build, kit, liberty

# the sign-off rule for a rebuilt Liberty file
SHARE_PCT = 1.0
FLOOR_NS = 0.0005


def test_replayed_inv_8_equals_its_committed_liberty(tmp_path):
    lib, short = "hdll", "inv_8"
    corner = kit.corner(lib, "tt")
    full = kit.cell_name(lib, short)
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "models").symlink_to(kit.ROOT / "build" / "models")
    (tmp_path / "liberty").symlink_to(kit.ROOT / "liberty")

    written = build.build_liberty(lib, short, corner, root=tmp_path, refine=False)
    fresh = liberty.read_tables(written)[full]
    committed = liberty.read_tables(build.committed_path(kit.ROOT, lib, "tt", full))[full]
    assert fresh.keys() == committed.keys()
    worst = (0.0, None)
    for arc, tables in committed.items():
        assert fresh[arc].keys() == tables.keys()
        for name, (index_1, index_2, values) in tables.items():
            new_1, new_2, new_values = fresh[arc][name]
            assert np.array_equal(new_1, index_1) and np.array_equal(new_2, index_2)
            share = np.abs(new_values - values) / np.maximum(SHARE_PCT / 100 * np.abs(values),
                                                              FLOOR_NS)
            k = np.unravel_index(np.argmax(share), share.shape)
            if share[k] > worst[0]:
                worst = (float(share[k]), (arc, name, index_1[k[0]], index_2[k[1]]))
    print(f"\n{lib} {short} replayed: worst share {worst[0]:.3f} of (1%, 0.5 ps) at {worst[1]}")
    assert worst[0] <= 1
