import pytest


def assert_refused(make, field, value, limit):
    """make(field=value) raises ValueError naming the field, the value and the limit."""
    with pytest.raises(ValueError) as error:
        make(**{field: value})
    message = str(error.value)
    assert message.startswith(f"{field}: {value} ")
    assert limit in message
