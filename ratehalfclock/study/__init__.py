"""Study measurements on the library's flip-flops: workload errors and the mux choice."""
