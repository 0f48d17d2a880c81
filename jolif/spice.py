import jinja2

from jolif import kit

TEMPLATES = kit.ROOT / "templates"


def environment() -> jinja2.Environment:
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def number(value: float) -> str:
    return f"{value:.9g}"
