import subprocess

import pytest

from benches import provenance


def git(path, *args):
    subprocess.run(["git", *args], cwd=path, check=True, capture_output=True)


@pytest.fixture
def repo(tmp_path):
    git(tmp_path, "init", "-q")
    git(tmp_path, "config", "user.email", "ci@example.invalid")
    git(tmp_path, "config", "user.name", "ci")
    (tmp_path / "docs").mkdir()
    (tmp_path / "bench.sp").write_text("* a deck\n")
    (tmp_path / "docs/record.md").write_text("# a record\n")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "first")
    return tmp_path


def test_a_clean_tree_names_its_commit(repo):
    head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=repo, capture_output=True, text=True).stdout.strip()
    assert provenance.code_state(repo) == f"the code of commit {head}"


def test_changed_code_is_counted_but_changed_records_are_not(repo):
    (repo / "docs/record.md").write_text("# rewritten\n")
    assert "not yet committed" not in provenance.code_state(repo)
    (repo / "bench.sp").write_text("* changed\n")
    assert provenance.code_state(repo).endswith("with 1 changed file not yet committed")


def test_outside_a_repository_it_fails(tmp_path):
    with pytest.raises(provenance.ProvenanceError):
        provenance.code_state(tmp_path)
