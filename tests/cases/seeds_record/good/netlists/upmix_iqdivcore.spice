* upmix_iqdivcore, extracted by the project
