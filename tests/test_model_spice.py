from model.spice import fatal_line


def test_an_error_line_voids_the_run():
    log = "Circuit: kansa-tap model, settle\nError: unknown subckt: x1 foo\ndone\n"
    assert fatal_line(log) == "Error: unknown subckt: x1 foo"


def test_a_title_that_names_an_error_is_not_one():
    log = "Circuit: kansa-tap gain error with chop high, 0.2 v\nNo. of Data Rows : 9012\n"
    assert fatal_line(log) is None


def test_a_warning_is_not_fatal_but_a_later_abort_is():
    log = "Warning: Pdibl1 = -0.04 is negative.\ntimestep too small; time = 1e-07\n"
    assert fatal_line(log) == "timestep too small; time = 1e-07"
