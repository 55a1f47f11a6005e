# the path list of tests/path.test, on the made-up library of that test
chain {
    {u1 A Y negative_unate} {u2 B Y negative_unate} {u3 A Y negative_unate}
}
enable {
    {u1 TE_B Z negative_unate} {u2 A Y negative_unate}
}
