"""Running independent jobs as tasks on Dask distributed (the ferroelectric study's sweeps:
icmil.fe.study, icmil.fe.part2 and the gate icmil.gates.fe_reference).

A job is a tuple (function, args) of a module-level function and its arguments. run_tasks runs
every job and returns the results in job order, whatever the number of workers. A job that raises
IcmilError gives {"error": message, "job": [function name, [str(arg), ...]]}; a job that raises
any other exception gives the same kind of row, its message naming the exception type and where it
was raised (its traceback goes to stderr), so that a caller's report counts it as an error.

Where the tasks run:
- workers <= 1 and no scheduler: in this process, one after the other (no cluster);
- a scheduler address (the argument, or ICMIL_DASK_SCHEDULER when the argument is None): that
  existing Dask scheduler and its workers (started by the cluster's own tools, `dask scheduler`
  and `dask worker`); no cluster is started. The workers must be able to import icmil (the
  repository on their PYTHONPATH), and find the kit, ngspice and ICMIL_BUILD themselves;
- else: a local cluster (distributed.LocalCluster) on loopback with `workers` worker processes
  (default: the usable cores; never more than there are jobs), one thread each, no dashboard,
  closed at the end. The repository is put on PYTHONPATH before the workers are spawned, so
  that they import icmil from any cwd.
"""
import logging
import os
import sys
import time
import traceback
import uuid
from contextlib import contextmanager

from . import REPO, IcmilError

SCHEDULER_ENV = "ICMIL_DASK_SCHEDULER"
CONNECT_TIMEOUT_S = 5        # connecting to a given scheduler (Client's timeout argument)
WORKER_WAIT_S = 30           # a given scheduler with no worker after this: IcmilError
LOG_LEVEL = logging.WARNING  # distributed's INFO lines off; warnings and errors stay
SHORT_ARGS = 80              # characters of a job's arguments in its progress line


def usable_cores():
    """Cores this process may run on (a taskset limit included)."""
    return len(os.sched_getaffinity(0))


def job_name(job):
    """'function(arg, arg, ...)' of a job, its arguments cut to SHORT_ARGS characters."""
    fn, args = job
    a = ", ".join(str(x) for x in args)
    if len(a) > SHORT_ARGS:
        a = a[:SHORT_ARGS - 3] + "..."
    return f"{getattr(fn, '__name__', str(fn))}({a})"


def _job_id(job):
    fn, args = job
    return [getattr(fn, "__name__", str(fn)), [str(a) for a in args]]


def _unexpected(job, exc):
    """The error row of an exception that is not an IcmilError: its type, message and place."""
    where = ""
    tb = exc.__traceback__
    if tb is not None:
        last = traceback.extract_tb(tb)[-1]
        where = f" (at {os.path.basename(last.filename)}:{last.lineno} in {last.name})"
    return {"error": f"unexpected {type(exc).__name__}: {exc}{where}", "job": _job_id(job)}


def call(job):
    """(result or error row, traceback text or None) of one job."""
    fn, args = job
    try:
        return fn(*args), None
    except IcmilError as e:
        return {"error": str(e), "job": _job_id(job)}, None
    except Exception as e:  # noqa: BLE001 -- reported as an error row, never swallowed
        tb_text = traceback.format_exc()
        return _unexpected(job, e), tb_text


def scheduler_address(scheduler=None):
    """The scheduler to use: the argument, else ICMIL_DASK_SCHEDULER, else None (a local one)."""
    if scheduler is None:
        scheduler = os.environ.get(SCHEDULER_ENV) or None
    return scheduler or None


class _Progress:
    def __init__(self, label, n, stream=None):
        self.label, self.n, self.k = label, n, 0
        self.t0 = time.perf_counter()
        self.stream = stream or sys.stderr

    def done(self, job, failed=None, tb_text=None):
        self.k += 1
        el = time.perf_counter() - self.t0
        rest = el / self.k * (self.n - self.k)
        tag = f" FAILED: {failed}" if failed else ""
        print(f"[{self.label}] {self.k}/{self.n} done ({job_name(job)}){tag}, elapsed {el:.1f} s, "
              f"estimated remaining {rest:.1f} s", file=self.stream, flush=True)
        if tb_text:
            print(tb_text.rstrip(), file=self.stream, flush=True)


def _quiet_logs():
    for name in ("distributed", "dask"):
        logging.getLogger(name).setLevel(LOG_LEVEL)


@contextmanager
def _repo_on_pythonpath():
    """The repository first on PYTHONPATH while the local cluster spawns its workers."""
    old = os.environ.get("PYTHONPATH")
    parts = [p for p in (old or "").split(os.pathsep) if p]
    if str(REPO) not in parts:
        os.environ["PYTHONPATH"] = os.pathsep.join([str(REPO)] + parts)
    try:
        yield
    finally:
        if old is None:
            os.environ.pop("PYTHONPATH", None)
        else:
            os.environ["PYTHONPATH"] = old


def _can_import_icmil():
    import importlib
    try:
        importlib.import_module("icmil")
        return None
    except Exception as e:  # noqa: BLE001 -- named in the caller's IcmilError
        return f"{type(e).__name__}: {e}"


def _connect(address):
    from distributed import Client
    from distributed.comm import get_address_host_port
    try:
        host, _port = get_address_host_port(address)
    except (ValueError, TypeError) as e:
        raise IcmilError(f"Dask scheduler address {address!r} does not read ({e}); "
                         f"give it as tcp://HOST:PORT") from None
    if not host:
        raise IcmilError(f"Dask scheduler address {address!r} names no host; give it as tcp://HOST:PORT")
    try:
        client = Client(address, timeout=CONNECT_TIMEOUT_S, set_as_default=False)
    except (OSError, ValueError, TypeError) as e:
        raise IcmilError(f"cannot connect to the Dask scheduler {address!r} within "
                         f"{CONNECT_TIMEOUT_S} s ({type(e).__name__}: {e}); start it with the "
                         f"cluster's own tools (`dask scheduler`, `dask worker`) or unset "
                         f"{SCHEDULER_ENV} / --scheduler to run on a local cluster") from None
    try:
        try:
            client.wait_for_workers(1, timeout=WORKER_WAIT_S)
        except TimeoutError:
            raise IcmilError(f"the Dask scheduler {address} has no worker after {WORKER_WAIT_S} s") from None
        try:
            bad = {w: m for w, m in client.run(_can_import_icmil).items() if m}
        except Exception as e:  # noqa: BLE001 -- a worker that cannot even load icmil.tasks
            bad = {"a worker": f"{type(e).__name__}: {e}"}
        if bad:
            raise IcmilError(f"Dask workers cannot import icmil (put the repository on their "
                             f"PYTHONPATH): " + "; ".join(f"{w}: {m}" for w, m in sorted(bad.items())))
    except BaseException:
        client.close()
        raise
    return client


def _run_on(client, jobs, progress):
    from distributed import as_completed
    tag = uuid.uuid4().hex[:8]
    futures = [client.submit(call, job, key=f"icmil-{_job_id(job)[0]}-{i}-{tag}", pure=False)
               for i, job in enumerate(jobs)]
    index = {f.key: i for i, f in enumerate(futures)}
    results = [None] * len(jobs)
    try:
        for f in as_completed(futures, loop=client.loop):
            i = index[f.key]
            if f.status == "finished":
                res, tb_text = f.result()
            else:
                # the task did not run to its end on a worker (a worker died, the job did not
                # unpickle, ...): an error row naming the exception type, the traceback to stderr
                exc = f.exception() if f.status == "error" else None
                tb = f.traceback() if f.status == "error" else None
                tb_text = "".join(traceback.format_tb(tb)) + repr(exc) if tb is not None else repr(exc)
                if exc is None:
                    res = {"error": f"the task ended as {f.status!r} on the Dask cluster", "job": _job_id(jobs[i])}
                else:
                    res = {"error": f"unexpected {type(exc).__name__} on the Dask cluster: {exc}",
                           "job": _job_id(jobs[i])}
            results[i] = res
            progress.done(jobs[i], res.get("error") if is_error(res) else None, tb_text)
            f.release()
    finally:
        client.cancel([f for f in futures if not f.done()])
    return results


def is_error(res):
    """True for an error row of run_tasks ({"error": ..., "job": ...})."""
    return isinstance(res, dict) and "error" in res and "job" in res


def run_tasks(jobs, workers=None, scheduler=None, label="icmil"):
    """Run every job (function, args); returns the results in job order (see the module's
    docstring for where they run and for the error rows). workers: local worker processes
    (default: the usable cores; <= 1 runs in this process); scheduler: the address of an existing
    Dask scheduler (default: ICMIL_DASK_SCHEDULER)."""
    jobs = list(jobs)
    address = scheduler_address(scheduler)
    n = usable_cores() if workers is None else int(workers)
    progress = _Progress(label, len(jobs))
    if not jobs:
        return []
    if address is None and n <= 1:
        out = []
        for job in jobs:
            res, tb_text = call(job)
            out.append(res)
            progress.done(job, res.get("error") if is_error(res) else None, tb_text)
        return out
    _quiet_logs()
    if address is not None:
        client = _connect(address)
        try:
            return _run_on(client, jobs, progress)
        finally:
            client.close()
    from distributed import Client, LocalCluster
    with _repo_on_pythonpath():
        # no dashboard; the scheduler's own HTTP listener (health and metrics routes) on a free
        # loopback port rather than on 8787, which another cluster of the machine may hold
        cluster = LocalCluster(n_workers=min(n, len(jobs)), threads_per_worker=1, processes=True,
                               dashboard_address=None, silence_logs=LOG_LEVEL,
                               scheduler_kwargs={"dashboard_address": "127.0.0.1:0"})
    try:
        with Client(cluster, set_as_default=False) as client:
            return _run_on(client, jobs, progress)
    finally:
        cluster.close()
