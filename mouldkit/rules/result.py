from dataclasses import dataclass


@dataclass(frozen=True)
class Result:
    check: str
    passed: bool   # None for a measurement that does not apply, which is never counted as passed
    text: str

    @property
    def verdict(self):
        return "N/A" if self.passed is None else "PASS" if self.passed else "FAIL"
