from trim.procedure import ArraySteps, Insertion, Trim, load_steps, single_point, two_point

__all__ = ["ArraySteps", "Insertion", "Trim", "load_steps", "single_point", "two_point"]
