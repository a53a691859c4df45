"""icmil.tasks.run_tasks: the ferroelectric study's jobs as tasks on Dask distributed. Results in
job order whatever the worker count, error rows for IcmilError and for any other exception (named
by its type), a clear IcmilError for a scheduler that cannot be reached, ICMIL_DASK_SCHEDULER, a
scheduler given by its address (a LocalCluster started here, on loopback), and workers that import
icmil when the client runs from another folder."""
import os
import subprocess
import sys
import textwrap
import time

import pytest

from icmil import REPO, IcmilError, tasks


def square_after(i, delay_s):
    """i * i after delay_s: the later jobs finish first when their delays are shorter."""
    time.sleep(delay_s)
    return i * i


def icmil_fails(i):
    raise IcmilError(f"job {i} cannot be measured")


def zero_division(i):
    return i / 0


def jobs_in_reverse(n=6):
    return [(square_after, (i, 0.1 * (n - i))) for i in range(n)]


@pytest.fixture(autouse=True)
def no_scheduler_env(monkeypatch):
    monkeypatch.delenv(tasks.SCHEDULER_ENV, raising=False)


@pytest.fixture(scope="module")
def cluster():
    """A Dask cluster started by the test itself (loopback, no dashboard), used through its address."""
    from distributed import LocalCluster
    c = LocalCluster(n_workers=2, threads_per_worker=1, dashboard_address=None,
                     scheduler_kwargs={"dashboard_address": "127.0.0.1:0"})   # HTTP listener: free loopback port
    yield c
    c.close()


@pytest.mark.parametrize("workers", [1, 3])
def test_results_in_job_order(workers, capfd):
    got = tasks.run_tasks(jobs_in_reverse(), workers, label="order")
    assert got == [i * i for i in range(6)]
    err = capfd.readouterr().err
    lines = [l for l in err.splitlines() if l.startswith("[order] ")]
    assert len(lines) == 6 and lines[-1].startswith("[order] 6/6 done (square_after(")
    assert all("elapsed" in l and "estimated remaining" in l for l in lines)
    assert " INFO " not in err and "- INFO -" not in err


def test_same_results_with_one_and_three_workers():
    jobs = jobs_in_reverse() + [(icmil_fails, (7,)), (zero_division, (8,))]
    assert tasks.run_tasks(jobs, 1) == tasks.run_tasks(jobs, 3)


@pytest.mark.parametrize("workers", [1, 3])
def test_an_icmil_error_is_its_row_and_the_others_run(workers):
    jobs = [(square_after, (1, 0.0)), (icmil_fails, (2,)), (square_after, (3, 0.0))]
    got = tasks.run_tasks(jobs, workers)
    assert got[0] == 1 and got[2] == 9
    assert got[1] == {"error": "job 2 cannot be measured", "job": ["icmil_fails", ["2"]]}
    assert tasks.is_error(got[1]) and not tasks.is_error(got[0])


@pytest.mark.parametrize("workers", [1, 3])
def test_any_other_exception_is_an_error_row_naming_its_type(workers, capfd):
    got = tasks.run_tasks([(zero_division, (5,)), (square_after, (2, 0.0))], workers, label="boom")
    assert got[1] == 4
    row = got[0]
    assert tasks.is_error(row) and row["job"] == ["zero_division", ["5"]]
    assert row["error"].startswith("unexpected ZeroDivisionError: division by zero")
    assert "test_tasks.py" in row["error"]
    err = capfd.readouterr().err
    assert "FAILED: unexpected ZeroDivisionError" in err and "Traceback" in err


def test_no_jobs():
    assert tasks.run_tasks([], 3) == []


def test_an_unreachable_scheduler_is_a_clear_error_within_its_timeout():
    t0 = time.perf_counter()
    with pytest.raises(IcmilError, match=r"cannot connect to the Dask scheduler 'tcp://127\.0\.0\.1:1' "
                                         r"within 5 s"):
        tasks.run_tasks([(square_after, (1, 0.0))], scheduler="tcp://127.0.0.1:1")
    assert time.perf_counter() - t0 < 30
    with pytest.raises(IcmilError, match="does not read"):
        tasks.run_tasks([(square_after, (1, 0.0))], scheduler="no-port-here")


def test_the_environment_variable_is_read_when_no_address_is_given(monkeypatch):
    monkeypatch.setenv(tasks.SCHEDULER_ENV, "tcp://127.0.0.1:1")
    assert tasks.scheduler_address() == "tcp://127.0.0.1:1"
    assert tasks.scheduler_address("tcp://127.0.0.1:2") == "tcp://127.0.0.1:2"
    with pytest.raises(IcmilError, match=r"'tcp://127\.0\.0\.1:1'"):
        tasks.run_tasks([(square_after, (1, 0.0))], workers=1)


def test_a_scheduler_given_by_its_address(cluster, capfd):
    addr = cluster.scheduler_address
    assert addr.startswith("tcp://127.0.0.1:")
    jobs = jobs_in_reverse() + [(icmil_fails, (7,)), (os.getpid, ())]
    got = tasks.run_tasks(jobs, workers=1, scheduler=addr, label="remote")
    assert got[:6] == [i * i for i in range(6)]
    assert got[6]["error"] == "job 7 cannot be measured"
    assert isinstance(got[7], int) and got[7] != os.getpid()      # ran on one of the cluster's workers
    assert "[remote] 8/8 done" in capfd.readouterr().err
    # the cluster is the test's: run_tasks left it running
    assert len(cluster.scheduler_info["workers"]) == 2


def test_the_environment_variable_names_the_scheduler(cluster, monkeypatch):
    monkeypatch.setenv(tasks.SCHEDULER_ENV, cluster.scheduler_address)
    got = tasks.run_tasks([(os.getpid, ()), (square_after, (4, 0.0))], workers=1)
    assert got[0] != os.getpid() and got[1] == 16


def test_workers_import_icmil_from_another_folder(tmp_path):
    """The client runs from a folder outside the repository, with no PYTHONPATH: the local
    cluster's workers still import icmil (icmil.tasks.call and the job's function)."""
    script = tmp_path / "client.py"
    script.write_text(textwrap.dedent(f"""
        import os, sys
        sys.path.insert(0, {str(REPO)!r})
        from icmil import fe, tasks
        if __name__ == "__main__":
            got = tasks.run_tasks([(fe.thickness_m, (2.0,)), (os.getpid, ())], 2)
            print(repr(got[0]), got[1] != os.getpid())
    """))
    env = {k: v for k, v in os.environ.items() if k not in ("PYTHONPATH", tasks.SCHEDULER_ENV)}
    r = subprocess.run([sys.executable, str(script)], cwd=tmp_path, env=env, capture_output=True,
                       text=True, timeout=300)
    assert r.returncode == 0, r.stderr
    assert r.stdout.split() == ["2e-09", "True"], (r.stdout, r.stderr)
