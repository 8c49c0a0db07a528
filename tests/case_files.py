# Case folder helpers for the tests

import shutil


def copy_case(source, tmp_path):
    # Copy a case folder from tests/cases, so that a test may edit it
    target = tmp_path / source.name
    shutil.copytree(source, target)
    return target


def edit(path, old, new):
    # Replace the first copy of old, which must be there
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
