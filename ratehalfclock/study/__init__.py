"""Study measurements on the library's flip-flops: workload errors, the mux choice, clock energy and timing."""


class StudyError(ValueError):
    pass
