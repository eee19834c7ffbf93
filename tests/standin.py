import re


def with_params(path, **params):
    """A stand-in's text with some of its default parameters replaced."""
    text = path.read_text()
    for name, value in params.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text, count=1)
        assert count == 1, name
    return text
