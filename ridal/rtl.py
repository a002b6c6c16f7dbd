"""Parameters of the logic read from its source, so that benches and the model use the RTL's own values."""

import re
from pathlib import Path

RTL = Path(__file__).resolve().parents[1] / "rtl"


def parameter(name, module="ctrl"):
    """Default value of an integer parameter of a module in rtl/; a missing one raises."""
    text = (RTL / f"{module}.sv").read_text()
    hit = re.search(rf"\bparameter\s+int\s+{name}\s*=\s*(\d+)", text)
    if not hit:
        raise RuntimeError(f"no integer parameter {name} in rtl/{module}.sv")
    return int(hit.group(1))
