"""Gate registry: every gate (a count, a bound, a tolerance, a match) with its edge cases.

A gate module (tests/gates/*_gates.py) registers each gate once and adds its cases:

    g = gate("resim-tol", check="views-resim", limit="|lib - sim| <= 10 % of sim",
             source="views/resim.py:within_tolerance")
    g.case("+10.5 % fails", False, lambda: resim.within_tolerance(1.105, 1.0))
    g.case("+9.5 % passes", True, lambda: resim.within_tolerance(1.095, 1.0))

A case's thunk calls the gate's OWN decision code with synthetic inputs and returns its verdict
(True = the gate passes the input). A gate needs at least one case that must pass and one that
must fail; a gate without both is reported as a defect (a test that cannot fail).
"""
from dataclasses import dataclass, field
from typing import Callable, List, Tuple


@dataclass
class Gate:
    name: str      # result subject: build/results/gate__<name>.txt
    check: str     # the check (result name or make target) this gate decides
    limit: str     # the limit in words
    source: str    # file:function holding the decision
    cases: List[Tuple[str, bool, Callable[[], bool]]] = field(default_factory=list)

    def case(self, label: str, expect_pass: bool, thunk: Callable[[], bool]) -> "Gate":
        self.cases.append((label, expect_pass, thunk))
        return self


GATES: List[Gate] = []


def gate(name: str, check: str, limit: str, source: str) -> Gate:
    if any(g.name == name for g in GATES):
        raise ValueError(f"gate {name} registered twice")
    g = Gate(name, check, limit, source)
    GATES.append(g)
    return g
