"""The kit's layout rules as its own rule file gives them: KIT_RULES under $PDK_ROOT, table drc_rules
(the values the kit's KLayout deck reads). Read, never typed in: kimcoil.optimise (Slt.c) and the MIM
tiler (MIM.a, .c, .d, .f, .g; TV1.a, .d; TM1.a, .b) take theirs from here."""

import json
import os
import pathlib

from . import KimcoilError

KIT_RULES = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


class KitError(KimcoilError):
    """A kit file that is missing or can't be read, or a rule it lacks."""


def rule(key: str, who: str = "kimcoil") -> float:
    """A value of the kit's DRC rule file ($PDK_ROOT/KIT_RULES, table drc_rules), um, um^2 or a ratio.
    A missing file, table or key, or a value that is not a number above zero, is a KitError naming it."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError(f"PDK_ROOT is not set: {who} reads the kit's rule {key} from {KIT_RULES} under it")
    path = pathlib.Path(root) / KIT_RULES
    try:
        rules = json.loads(path.read_text())["drc_rules"]
        value = rules[key]
    except FileNotFoundError:
        raise KitError(f"{path}: the kit's rule file is missing") from None
    except json.JSONDecodeError as e:
        raise KitError(f"{path}: not JSON: {e}") from None
    except (KeyError, TypeError):
        raise KitError(f"{path}: no rule {key} in its drc_rules table") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise KitError(f"{path}: rule {key} = {value!r} is not a number above zero")
    return float(value)
