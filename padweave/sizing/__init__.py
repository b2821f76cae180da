from padweave.sizing.unit import *  # noqa: F401,F403
from padweave.sizing.unit import _normal_draws, _limits, _origin  # noqa: F401
