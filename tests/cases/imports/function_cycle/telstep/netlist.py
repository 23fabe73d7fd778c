def write_atomic(path, text):
    return path, text


def main():
    from telstep import design

    return design.size("sized.toml")
