#!/usr/bin/env python3
"""Job slots shared with GNU make: every parallel bench of the flow takes its cores from make.

`make -jN` hands its recipes a jobserver (MAKEFLAGS `--jobserver-auth=fifo:PATH`, or `R,W`
pipe descriptors for a recipe marked recursive): N-1 one-byte tokens in a pipe. A process make
started owns one slot (the one make started it in); each further process it runs at the same
time takes a token first and writes the same byte back when that process has ended. So however
many recipes and benches run side by side, at most N tool processes are busy.

Outside make (or under `make -j1`, or with the descriptors closed to a recipe not marked
recursive) there is no jobserver: a local count of JOBS slots (the environment's JOBS, which the
Makefile exports; else `-jN` of MAKEFLAGS; else the cores this process may use) bounds the
process alone.

One Slots object per process (`slots()`): all modules share the one implicit slot. A thread that
holds a slot runs its tools in it (the slot is re-entrant per thread). Tokens are given back in
`finally`, also on errors. A waiting thread polls the pipe and the local slot every 20 ms; it
never blocks in a read, so no token is taken after the work is done.

Library:  jobslots.run(cmd, **kw)          subprocess.run in a slot
          jobslots.map(fn, items)          fn over items in threads, each call in a slot, in order
          jobslots.workers(n)              threads worth starting for n items
          with jobslots.hold(most) as k:   a slot and as many free tokens as there are now (up to
                                           most - 1 more): run one tool with k threads
          jobslots.configure(jobs)         a --jobs option (before the first use)
Command:  jobslots.py hold --most N [--env VAR] -- CMD...
          runs CMD in a slot and k-1 free tokens (1 <= k <= N), with VAR=k in its environment;
          exits with CMD's status.
          jobslots.py info  prints how this process sees the jobserver.
"""
import concurrent.futures as cf
import contextlib
import os
import stat
import subprocess
import sys
import threading
import time

POLL_S = 0.02


def _auth(makeflags):
    """The last --jobserver-auth=VALUE (or the older --jobserver-fds) of MAKEFLAGS, or None."""
    val = None
    for w in makeflags.split():
        for k in ("--jobserver-auth=", "--jobserver-fds="):
            if w.startswith(k):
                val = w[len(k):]
    return val


def _make_jobs(makeflags):
    """N of -jN in MAKEFLAGS (None when absent or unlimited)."""
    n = None
    for w in makeflags.split():
        if w.startswith("-j") and w[2:].isdigit():
            n = int(w[2:])
    return n


def default_jobs():
    j = os.environ.get("JOBS", "")
    if j.isdigit() and int(j) > 0:
        return int(j)
    n = _make_jobs(os.environ.get("MAKEFLAGS", ""))
    if n:
        return n
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


def _open_server(auth):
    """Our own non-blocking descriptor of make's token pipe, or None."""
    if not auth:
        return None
    if auth.startswith("fifo:"):
        path = auth[5:]
    else:
        try:
            r = int(auth.split(",")[0])
        except ValueError:
            return None
        if r < 0:
            return None
        # a new open file description of the same pipe: O_NONBLOCK on it touches no one else's
        path = f"/proc/self/fd/{r}"
    try:
        fd = os.open(path, os.O_RDWR | os.O_NONBLOCK)
    except OSError:
        return None
    if not stat.S_ISFIFO(os.fstat(fd).st_mode):
        os.close(fd)
        return None
    return fd


class Slots:
    def __init__(self, jobs=None, makeflags=None):
        mf = os.environ.get("MAKEFLAGS", "") if makeflags is None else makeflags
        self.jobs = max(1, jobs or default_jobs())
        self.fd = _open_server(_auth(mf))
        # slots of our own: the implicit one under a jobserver, else all JOBS of them
        self.free = 1 if self.fd is not None else self.jobs
        self.cv = threading.Condition()
        self.tls = threading.local()
        self.tokens_taken = 0

    def describe(self):
        if self.fd is not None:
            return f"make's jobserver (one slot of our own, more from its tokens; threads up to {self.jobs})"
        return f"no jobserver: {self.jobs} slots of our own (JOBS)"

    def _try_token(self):
        try:
            b = os.read(self.fd, 1)
        except (BlockingIOError, InterruptedError):
            return None
        return b or None

    def acquire(self, stop=None):
        """A slot: None for one of our own, else the token byte. Returns False when `stop()`
        turns true while waiting (nothing held then)."""
        with self.cv:
            while True:
                if self.free > 0:
                    self.free -= 1
                    return None
                if self.fd is not None:
                    tok = self._try_token()
                    if tok is not None:
                        self.tokens_taken += 1
                        return tok
                if stop is not None and stop():
                    return False
                self.cv.wait(POLL_S if self.fd is not None or stop is not None else None)

    def try_token(self):
        """A token if one is free now (never waits), else None."""
        if self.fd is None:
            return None
        with self.cv:
            tok = self._try_token()
            if tok is not None:
                self.tokens_taken += 1
            return tok

    def release(self, tok):
        with self.cv:
            if tok is None:
                self.free += 1
            else:
                while True:
                    try:
                        os.write(self.fd, tok)
                        break
                    except InterruptedError:
                        continue
            self.cv.notify()

    @contextlib.contextmanager
    def slot(self):
        depth = getattr(self.tls, "depth", 0)
        if depth:
            self.tls.depth = depth + 1
            try:
                yield
            finally:
                self.tls.depth -= 1
            return
        tok = self.acquire()
        self.tls.depth = 1
        try:
            yield
        finally:
            self.tls.depth = 0
            self.release(tok)

    @contextlib.contextmanager
    def hold(self, most):
        """A slot plus up to most-1 tokens free right now: yields how many slots are held."""
        extra = []
        with self.slot():
            try:
                if self.fd is not None:
                    while len(extra) < most - 1:
                        tok = self.try_token()
                        if tok is None:
                            break
                        extra.append(tok)
                else:
                    with self.cv:
                        while len(extra) < most - 1 and self.free > 0:
                            self.free -= 1
                            extra.append(None)
                yield 1 + len(extra)
            finally:
                for tok in extra:
                    self.release(tok)

    def workers(self, n):
        return max(1, min(n, self.jobs))

    def map(self, fn, items):
        items = list(items)

        def one(x):
            with self.slot():
                return fn(x)

        if len(items) <= 1:
            return [one(x) for x in items]
        with cf.ThreadPoolExecutor(max_workers=self.workers(len(items))) as ex:
            return list(ex.map(one, items))

    def run(self, cmd, **kw):
        with self.slot():
            return subprocess.run(cmd, **kw)


_SLOTS = None
_LOCK = threading.Lock()


def configure(jobs=None):
    """Set the local slot count (a --jobs option); only before the first use."""
    global _SLOTS
    with _LOCK:
        if _SLOTS is None:
            _SLOTS = Slots(jobs)
        return _SLOTS


def slots():
    return _SLOTS or configure()


def run(cmd, **kw):
    return slots().run(cmd, **kw)


def map(fn, items):  # noqa: A001 (the module's map)
    return slots().map(fn, items)


def workers(n):
    return slots().workers(n)


def slot():
    return slots().slot()


def hold(most):
    return slots().hold(most)


def ngspice_env(env=None):
    """The environment for an ngspice run: one thread (its deck also says set num_threads=1)."""
    return dict(os.environ if env is None else env, OMP_NUM_THREADS="1", OMP_WAIT_POLICY="PASSIVE")


def main(argv):
    import argparse
    ap = argparse.ArgumentParser(prog="jobslots.py", description="Run CMD in a slot of make's jobserver.")
    sub = ap.add_subparsers(dest="verb", required=True)
    sub.add_parser("info", help="how this process sees the jobserver")
    h = sub.add_parser("hold", help="run CMD in a slot and up to MOST-1 tokens free now")
    h.add_argument("--most", type=int, help="slots at most (default JOBS)")
    h.add_argument("--env", help="environment variable given the slot count")
    h.add_argument("cmd", nargs=argparse.REMAINDER, help="-- CMD...")
    a = ap.parse_args(argv)
    if a.verb == "info":
        print(slots().describe())
        return 0
    cmd = a.cmd[1:] if a.cmd[:1] == ["--"] else a.cmd
    if not cmd:
        ap.error("hold: no command after --")
    most = max(1, a.most or slots().jobs)
    t0 = time.time()
    with hold(most) as k:
        env = dict(os.environ, **({a.env: str(k)} if a.env else {}))
        print(f"jobslots: {k} slot(s) of at most {most} for {os.path.basename(cmd[0])}", file=sys.stderr)
        rc = subprocess.run(cmd, env=env).returncode
    print(f"jobslots: {os.path.basename(cmd[0])} done in {time.time() - t0:.1f} s on {k} slot(s)", file=sys.stderr)
    return rc


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
