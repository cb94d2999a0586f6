"""Output set tests"""

import pytest

from wearpath.outputs import OutputSet


def test_set_replaces_and_removes_together(tmp_path):
    print("stage two files and one removal, then put them in place")
    build = tmp_path / "build"
    (build / "lib").mkdir(parents=True)
    (build / "lib" / "old.lib").write_text("old\n")
    (build / "lib" / "kept.lib").write_text("before\n")
    with OutputSet(build) as outputs:
        outputs.path(build / "lib" / "kept.lib").write_text("after\n")
        outputs.path(build / "lib" / "new" / "new.lib").write_text("new\n")
        outputs.remove(build / "lib" / "old.lib")
        outputs.remove(build / "lib" / "kept.lib")
        assert (build / "lib" / "kept.lib").read_text() == "before\n"
        outputs.commit()
        staging = outputs.staging
    print(f"  {sorted(path.name for path in (build / 'lib').rglob('*'))}")
    assert (build / "lib" / "kept.lib").read_text() == "after\n"
    assert (build / "lib" / "new" / "new.lib").read_text() == "new\n"
    assert not (build / "lib" / "old.lib").exists()
    assert not staging.exists()


def test_set_with_an_unwritten_file_changes_nothing(tmp_path):
    print("stage one file but never write it")
    build = tmp_path / "build"
    (build / "lib").mkdir(parents=True)
    (build / "lib" / "a.lib").write_text("before\n")
    with OutputSet(build) as outputs:
        outputs.path(build / "lib" / "a.lib").write_text("after\n")
        outputs.path(build / "lib" / "b.lib")
        outputs.remove(build / "lib" / "a.lib")
        with pytest.raises(FileNotFoundError) as refused:
            outputs.commit()
        print(f"  refused: {refused.value}")
    assert (build / "lib" / "a.lib").read_text() == "before\n"
    assert not (build / "lib" / "b.lib").exists()
    assert not list(build.glob(".staging-*"))


def test_set_refuses_a_path_outside_the_build(tmp_path):
    print("stage a file outside the build folder")
    with OutputSet(tmp_path / "build") as outputs:
        with pytest.raises(ValueError):
            outputs.path(tmp_path / "elsewhere.lib")
