KITS = ("sky130",)


def check_kit(kit):
    if kit not in KITS:
        raise ValueError(f"unknown kit {kit!r}: bagrel has models and rules for {', '.join(KITS)} only")
