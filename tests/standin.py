import re


def with_params(path, **params):
    """A stand-in's text with some of its default parameters replaced."""
    text = path.read_text()
    for name, value in params.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text, count=1)
        assert count == 1, name
    return text


TOP_INCLUDE = ".include cells/majtrim.sp\n"


def whole_deck(deck_path, cells, header):
    """A whole-amplifier bench with a stand-in in place of the top it includes."""
    title, body = deck_path.read_text().split("\n", 1)
    assert TOP_INCLUDE in body
    body = body.replace(TOP_INCLUDE, "")
    return "\n".join([title, header + ".param dvdd=1.2", cells, body])
