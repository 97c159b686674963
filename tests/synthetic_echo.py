# Synthetic own echo for the worst-case eye tests


def history_echo(label):
    """Own echo: +10 mV on a rising and -12 mV on a falling transition, reflections of earlier ones."""
    value = 0.001
    value += {"01": 0.010, "10": -0.012}.get(label[2:], 0.0)
    value += 0.004 if label[1] != label[2] else 0.0
    value += -0.002 if label[0] != label[1] else 0.0
    return value
