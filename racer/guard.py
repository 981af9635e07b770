"""A hang guard for the tools RACER runs: a count of the CPU seconds a tool uses, never the clock.

No step of RACER passes or fails on elapsed (wall) seconds, and no test's verdict is one: the same run
takes its time on an idle machine and several times that on a loaded one (CI shares 2 cores with other
work), so a wall-clock limit fails good runs at random. A tool that could spin forever runs instead
under a limit on the CPU time it uses itself (RLIMIT_CPU): a count of its own work, whatever runs beside
it, idle or loaded. The limits are hundreds of times what the library's cells use (tens of CPU
seconds at most), so that only a tool that never ends meets one. A tool that blocks without using CPU
is not caught here; the budget of whoever runs RACER (CI's overall `timeout` in .ci/run) ends that.

`argv(cmd, cpu_s)` is the command to hand to subprocess instead of `cmd`: a short Python stub sets the
limit (and no core file) and exec()s the tool in the same process, so its exit code, signals and output
are the tool's. Not preexec_fn: RACER starts tools from threads (the sign-off's steps, tests), where a
preexec_fn can deadlock the child. RLIMIT_CPU counts each process on its own (every thread of it
together), and each process the tool starts inherits the limit. At the limit the kernel sends SIGXCPU,
which ends the tool; one that ignores it gets SIGKILL GRACE_S CPU seconds later. `over(rc, cpu_s)` says
so in one line.
"""
import errno
import os
import shutil
import signal
import sys

GRACE_S = 10                 # CPU seconds between SIGXCPU (soft limit) and SIGKILL (hard limit)

_STUB = ("import os, resource, sys\n"
         "s = int(sys.argv[1])\n"
         "resource.setrlimit(resource.RLIMIT_CORE, (0, 0))\n"
         "hard = resource.getrlimit(resource.RLIMIT_CPU)[1]\n"
         "cap = (lambda v: v) if hard == resource.RLIM_INFINITY else (lambda v: min(v, hard))\n"
         "resource.setrlimit(resource.RLIMIT_CPU, (cap(s), cap(s + int(sys.argv[2]))))\n"
         "os.execv(sys.argv[3], sys.argv[4:])\n")


def argv(cmd, cpu_s, env=None):
    """`cmd` (a list: program, arguments) run under a limit of `cpu_s` CPU seconds. The program is looked
    up on the PATH of `env` (default os.environ) here: a missing one is FileNotFoundError, as
    subprocess raises it for a bare `cmd`."""
    cmd = [str(c) for c in cmd]
    cpu_s = int(cpu_s)
    if cpu_s < 1:
        raise ValueError(f"a CPU limit of {cpu_s} s")
    exe = shutil.which(cmd[0], path=(env if env is not None else os.environ).get("PATH"))
    if exe is None:
        raise FileNotFoundError(errno.ENOENT, os.strerror(errno.ENOENT), cmd[0])
    return [sys.executable, "-I", "-S", "-c", _STUB, str(cpu_s), str(GRACE_S), os.path.abspath(exe), *cmd]


def over(returncode, cpu_s, tool):
    """One line when a run ended at its CPU limit (SIGXCPU, or SIGKILL at the hard limit), else None."""
    if returncode == -signal.SIGXCPU:
        return f"{tool} used its {int(cpu_s)} CPU seconds (a hang guard: it did not end)"
    if returncode == -signal.SIGKILL:
        return (f"{tool} was killed (SIGKILL: {int(cpu_s) + GRACE_S} CPU seconds, its hang guard's hard limit, "
                "or the system)")
    return None
