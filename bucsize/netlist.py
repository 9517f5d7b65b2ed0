from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).resolve().parent / "templates"


def um(length):
    """A length in metres as the kit's netlists write it, on the 0.01 um grid."""
    text = f"{round(length * 1e6, 2):.2f}".rstrip("0").rstrip(".")
    return text + "u"


def render(template, **values):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    return environment.get_template(template).render(um=um, **values)
