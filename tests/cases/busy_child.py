"""A child process for tests/test_review_repairs.py: a busy loop of a given count of
iterations, optionally after running a grandchild of its own (waited for), then one
line of JSON on stdout with its own CPU figures (user plus system, seconds):
{"self": its own, "children": its waited-for children's}.

    python busy_child.py N [GRAND_N] [--gate]

N: iterations of the loop; GRAND_N: iterations of a grandchild's loop (the same
script, run first and waited for); --gate: read one line from stdin before the loop
(so that children started together run their loops together).
"""
import json
import resource
import subprocess
import sys

args = [a for a in sys.argv[1:] if a != "--gate"]
n = int(args[0])
grand = int(args[1]) if len(args) > 1 else 0
if "--gate" in sys.argv[1:]:
    sys.stdin.readline()
if grand:
    subprocess.run([sys.executable, __file__, str(grand)], check=True,
                   stdout=subprocess.DEVNULL)
x = 0
for i in range(n):
    x += i * i
me = resource.getrusage(resource.RUSAGE_SELF)
ch = resource.getrusage(resource.RUSAGE_CHILDREN)
print(json.dumps({"self": me.ru_utime + me.ru_stime, "children": ch.ru_utime + ch.ru_stime,
                  "sum": x}))
